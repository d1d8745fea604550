* ------------------------------------------------------------------------------
* comparator.spice : dynamic latch comparator, tailed crossed input pairs
* ------------------------------------------------------------------------------

.subckt comparator vdd vss inp inn refp refn clk outp outn

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Each comparator makes its own tail bias, as the cell has no bias port.
xrb   vdd   nb    vss  rppd  w=0.5u  l=335u                 $ about 170 kohm, 5 uA at tt
xmb   nbs   nb    vss   vss  sg13_lv_nmos  w=4u    l=1u     $ half of a tail, 5 uA
xmbc  nb    nb    nbs   vss  sg13_lv_nmos  w=16u   l=0.5u   $ half of a tail cascode

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* Pair a weighs inp against refp and pair b inn against refn, so at every
* threshold both pairs sit near balance, and an input common-mode error reaches
* both as the same small differential input. With equal tails their currents
* cancel on xa and xb, so the threshold does not follow the common mode.
xm1   xa    inp   sa    vss  sg13_lv_nmos  w=20u   l=1u     $ weak inversion, 20 um2 for offset
xm2   xb    refp  sa    vss  sg13_lv_nmos  w=20u   l=1u     $ matches xm1
xm3   xb    inn   sb    vss  sg13_lv_nmos  w=20u   l=1u     $ matches xm1
xm4   xa    refn  sb    vss  sg13_lv_nmos  w=20u   l=1u     $ matches xm1

* tails
* On the outer comparators the two tail drains sit 0.3 V apart. Plain 1 um
* tails gave the high side 18% more current at tt and moved the threshold of
* comparator 5 by 12 mV over the input common mode at ss_cold, so each tail
* is a self-cascode.
xmta  ta    nb    vss   vss  sg13_lv_nmos  w=8u    l=1u     $ 13 uA at tt
xmtac sa    nb    ta    vss  sg13_lv_nmos  w=32u   l=0.5u   $ self-cascode, low saturation voltage
xmtb  tb    nb    vss   vss  sg13_lv_nmos  w=8u    l=1u     $ 13 uA at tt
xmtbc sb    nb    tb    vss  sg13_lv_nmos  w=32u   l=0.5u   $ self-cascode, low saturation voltage

* cascodes
* Gates at vdd hold xa and xb through most of the fall of da and db, which
* keeps the drain swing off the input gates until the decision.
xmca  da    vdd   xa    vss  sg13_lv_nmos  w=2u    l=0.5u   $ small, keeps da light
xmcb  db    vdd   xb    vss  sg13_lv_nmos  w=2u    l=0.5u   $ small, keeps da light

* precharge
xmr1  da    clk   vdd   vdd  sg13_lv_pmos  w=2u    l=0.3u   $ recharges da and xa within about 1.2 ns
xmr2  db    clk   vdd   vdd  sg13_lv_pmos  w=2u    l=0.3u   $ recharges da and xa within about 1.2 ns

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* While da and db are high, xmi1 and xmi2 hold both latch nodes at vss. The
* tails discharge da and db at a fixed rate, and the side that falls first
* releases its latch node, which rises.
xmi1  lp    da    vss   vss  sg13_lv_nmos  w=1u    l=0.5u   $ weaker raises offset, stronger slows ss_hot
xmi2  ln    db    vss   vss  sg13_lv_nmos  w=1u    l=0.5u   $ weaker raises offset, stronger slows ss_hot
xml1  lp    ln    vss   vss  sg13_lv_nmos  w=1u    l=0.5u   $ regeneration, area for offset
xml2  ln    lp    vss   vss  sg13_lv_nmos  w=1u    l=0.5u   $ regeneration, area for offset
xml3  lp    ln    tl    vdd  sg13_lv_pmos  w=3u    l=0.3u   $ regeneration, outpulls xmi
xml4  ln    lp    tl    vdd  sg13_lv_pmos  w=3u    l=0.3u   $ regeneration, outpulls xmi
xmtl  tl    clkb  vdd   vdd  sg13_lv_pmos  w=4u    l=0.3u   $ latch tail, off in reset

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
xmcn  clkb  clk   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  $ logic
xmcp  clkb  clk   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  $ logic, drives latch tail

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xmbp1n  bp    lp    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ light load on latch node
xmbp1p  bp    lp    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  $ light load on latch node
xmbp2n  outp  bp    vss  vss  sg13_lv_nmos  w=1u    l=0.13u  $ drives 10 fF of logic
xmbp2p  outp  bp    vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  $ drives 10 fF of logic
xmbn1n  bn    ln    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ light load on latch node
xmbn1p  bn    ln    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  $ light load on latch node
xmbn2n  outn  bn    vss  vss  sg13_lv_nmos  w=1u    l=0.13u  $ drives 10 fF of logic
xmbn2p  outn  bn    vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  $ drives 10 fF of logic

.ends comparator
