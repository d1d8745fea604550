* ------------------------------------------------------------------------------
* ladder.spice : rppd threshold ladder, sixteen equal segments
* ------------------------------------------------------------------------------

.subckt ladder refp refn tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 vss

* ------------------------------------------------------------------------------
* String, node k sits k/16 of the way from refn to refp
* ------------------------------------------------------------------------------
xr1   refn  n1    vss  rppd  w=2u  l=3.75u  $ 520 ohm, 60 uA from 0.5 V, wide for matching
xr2   n1    n2    vss  rppd  w=2u  l=3.75u  $ same unit
xr3   n2    n3    vss  rppd  w=2u  l=3.75u  $ same unit
xr4   n3    n4    vss  rppd  w=2u  l=3.75u  $ same unit
xr5   n4    n5    vss  rppd  w=2u  l=3.75u  $ same unit
xr6   n5    n6    vss  rppd  w=2u  l=3.75u  $ same unit
xr7   n6    n7    vss  rppd  w=2u  l=3.75u  $ same unit
xr8   n7    n8    vss  rppd  w=2u  l=3.75u  $ same unit
xr9   n8    n9    vss  rppd  w=2u  l=3.75u  $ same unit
xr10  n9    n10   vss  rppd  w=2u  l=3.75u  $ same unit
xr11  n10   n11   vss  rppd  w=2u  l=3.75u  $ same unit
xr12  n11   n12   vss  rppd  w=2u  l=3.75u  $ same unit
xr13  n12   n13   vss  rppd  w=2u  l=3.75u  $ same unit
xr14  n13   n14   vss  rppd  w=2u  l=3.75u  $ same unit
xr15  n14   n15   vss  rppd  w=2u  l=3.75u  $ same unit
xr16  n15   refp  vss  rppd  w=2u  l=3.75u  $ same unit

* ------------------------------------------------------------------------------
* Tap leads
* ------------------------------------------------------------------------------
* Every tap node feeds two comparators (as refp of one and refn of its mirror),
* so each port gets its own short lead. The leads carry no DC current and keep
* the impedance seen by both reference inputs of a comparator equal.
xtp5  n13   tp5   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtp4  n11   tp4   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtp3  n9    tp3   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtp2  n7    tp2   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtp1  n5    tp1   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtp0  n3    tp0   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtn5  n3    tn5   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtn4  n5    tn4   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtn3  n7    tn3   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtn2  n9    tn2   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtn1  n11   tn1   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current
xtn0  n13   tn0   vss  rppd  w=2u  l=0.5u   $ short lead, no DC current

.ends ladder
