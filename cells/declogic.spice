* ------------------------------------------------------------------------------
* declogic.spice : decision latches and bubble-safe DAC select decode
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt declogic_inv in out vdd vss wn=0.3u wp=0.7u
XMN  out in vss vss  sg13_lv_nmos w={wn} l=0.13u         $ pull-down, sized by caller
XMP  out in vdd vdd  sg13_lv_pmos w={wp} l=0.13u         $ pull-up, sized by caller
.ends declogic_inv

.subckt declogic_nor2 a b out vdd vss wn=0.3u wp=1.2u
XMNA out a   vss vss  sg13_lv_nmos w={wn} l=0.13u        $ parallel pull-down
XMNB out b   vss vss  sg13_lv_nmos w={wn} l=0.13u        $ parallel pull-down
XMPA mid a   vdd vdd  sg13_lv_pmos w={wp} l=0.13u        $ stacked pull-up, doubled width
XMPB out b   mid vdd  sg13_lv_pmos w={wp} l=0.13u        $ stacked pull-up, doubled width
.ends declogic_nor2

.subckt declogic_nand3 a b c out vdd vss wn=0.6u wp=0.5u
XMNA out  a   mid1 vss  sg13_lv_nmos w={wn} l=0.13u      $ three-high stack, tripled width
XMNB mid1 b   mid2 vss  sg13_lv_nmos w={wn} l=0.13u      $ three-high stack, tripled width
XMNC mid2 c   vss  vss  sg13_lv_nmos w={wn} l=0.13u      $ three-high stack, tripled width
XMPA out  a   vdd  vdd  sg13_lv_pmos w={wp} l=0.13u      $ parallel pull-up
XMPB out  b   vdd  vdd  sg13_lv_pmos w={wp} l=0.13u      $ parallel pull-up
XMPC out  c   vdd  vdd  sg13_lv_pmos w={wp} l=0.13u      $ parallel pull-up
.ends declogic_nand3

* out = not((a and b) or (c and d))
.subckt declogic_aoi22 a b c d out vdd vss wn=0.4u wp=1.2u
XMNA out  a   mida vss  sg13_lv_nmos w={wn} l=0.13u      $ two-high stack
XMNB mida b   vss  vss  sg13_lv_nmos w={wn} l=0.13u      $ two-high stack
XMNC out  c   midc vss  sg13_lv_nmos w={wn} l=0.13u      $ two-high stack
XMND midc d   vss  vss  sg13_lv_nmos w={wn} l=0.13u      $ two-high stack
XMPA top  a   vdd  vdd  sg13_lv_pmos w={wp} l=0.13u      $ two-high stack
XMPB top  b   vdd  vdd  sg13_lv_pmos w={wp} l=0.13u      $ two-high stack
XMPC out  c   top  vdd  sg13_lv_pmos w={wp} l=0.13u      $ two-high stack
XMPD out  d   top  vdd  sg13_lv_pmos w={wp} l=0.13u      $ two-high stack
.ends declogic_aoi22

* ------------------------------------------------------------------------------
* Decision latch
* ------------------------------------------------------------------------------

* NOR set-reset latch: outp sets, outn clears, both low holds.
.subckt declogic_latch set reset therm vdd vss
XNQ   reset stateb state   vdd vss  declogic_nor2  wn=0.3u wp=1.2u  $ minimum-ish, light load
XNQB  set   state  stateb  vdd vss  declogic_nor2  wn=0.3u wp=1.2u  $ minimum-ish, light load
XOUT  stateb therm         vdd vss  declogic_inv   wn=0.4u wp=0.9u  $ drives encoder input
.ends declogic_latch

* ------------------------------------------------------------------------------
* Select decode for one cap
* ------------------------------------------------------------------------------

* low and high are the comparator pairs i and i+3. Every function is positive
* in its inputs, so rising decisions cannot glitch a select.
.subckt declogic_select outplow outnlow outphigh outnhigh ph2 ph2b selp seln selz vdd vss
XNP   ph2 outphigh outplow  selpb  vdd vss  declogic_nand3  wn=0.6u wp=0.5u  $ refp term
XIP   selpb selp                   vdd vss  declogic_inv    wn=0.5u wp=1.2u  $ 20 fF select load
XNN   ph2 outnlow  outnhigh selnb  vdd vss  declogic_nand3  wn=0.6u wp=0.5u  $ refn term
XIN   selnb seln                   vdd vss  declogic_inv    wn=0.5u wp=1.2u  $ 20 fF select load
XAZ   outplow outnhigh outnlow outphigh selzb  vdd vss  declogic_aoi22  wn=0.4u wp=1.2u  $ bubble or mid code
XNZ   ph2b selzb selz              vdd vss  declogic_nor2   wn=0.5u wp=2.4u  $ 20 fF select load
.ends declogic_select

* ------------------------------------------------------------------------------
* Decision logic
* ------------------------------------------------------------------------------

.subckt declogic vdd vss outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0
+ ph1 ph2 selp2 selp1 selp0 seln2 seln1 seln0 selz2 selz1 selz0
+ therm5 therm4 therm3 therm2 therm1 therm0

* ph1 is left unconnected inside. The comparators already hold both outputs
* low while it is high, and the selects are gated by ph2.

* decision latches
XL0   outp0 outn0 therm0  vdd vss  declogic_latch
XL1   outp1 outn1 therm1  vdd vss  declogic_latch
XL2   outp2 outn2 therm2  vdd vss  declogic_latch
XL3   outp3 outn3 therm3  vdd vss  declogic_latch
XL4   outp4 outn4 therm4  vdd vss  declogic_latch
XL5   outp5 outn5 therm5  vdd vss  declogic_latch

* phase gate
XPH2  ph2 ph2b  vdd vss  declogic_inv  wn=0.6u wp=1.4u   $ fans out to three NOR gates

* decode
XS0   outp0 outn0 outp3 outn3 ph2 ph2b selp0 seln0 selz0  vdd vss  declogic_select
XS1   outp1 outn1 outp4 outn4 ph2 ph2b selp1 seln1 selz1  vdd vss  declogic_select
XS2   outp2 outn2 outp5 outn5 ph2 ph2b selp2 seln2 selz2  vdd vss  declogic_select

.ends declogic
