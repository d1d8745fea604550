* ------------------------------------------------------------------------------
* clkgen.spice : non-overlapping two-phase clock generator with drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt clkgen_inv in out vdd vss wn=0.4u wp=0.9u l=0.13u ngn=1 ngp=1
XMN  out in vss vss  sg13_lv_nmos w={wn} l={l} ng={ngn}  $ pull-down, sized by caller
XMP  out in vdd vdd  sg13_lv_pmos w={wp} l={l} ng={ngp}  $ pull-up, sized by caller
.ends clkgen_inv

.subckt clkgen_nor2 a b out vdd vss wn=0.4u wp=1.6u
XMNA out a   vss vss  sg13_lv_nmos w={wn} l=0.13u       $ parallel pull-down
XMNB out b   vss vss  sg13_lv_nmos w={wn} l=0.13u       $ parallel pull-down
XMPA mid a   vdd vdd  sg13_lv_pmos w={wp} l=0.13u       $ stacked pull-up, doubled width
XMPB out b   mid vdd  sg13_lv_pmos w={wp} l=0.13u       $ stacked pull-up, doubled width
.ends clkgen_nor2

* Always-on transmission gate used as a delay element. It stands in for one
* inverter so that the complement path has the same edge time as the true path.
.subckt clkgen_pass in out vdd vss wn=0.6u wp=1.2u
XMN  out vdd in vss  sg13_lv_nmos w={wn} l=0.13u         $ matched to predriver delay
XMP  out vss in vdd  sg13_lv_pmos w={wp} l=0.13u         $ matched to predriver delay
.ends clkgen_pass

* Complementary output driver: q follows s after two inverters, qb after the
* pass gate and one inverter, so both edges leave at the same time.
.subckt clkgen_driver s q qb vdd vss wn1=0.4u wp1=0.9u wnt=0.5u wpt=1u wn2=1u wp2=2.4u ng2=1
XPRE  s   pre vdd vss  clkgen_inv  wn={wn1} wp={wp1}                   $ predriver, true side
XPASS s   dly vdd vss  clkgen_pass wn={wnt} wp={wpt}                   $ delay match, complement side
XOUT  pre q   vdd vss  clkgen_inv  wn={wn2} wp={wp2} ngn={ng2} ngp={ng2} $ output stage, true side
XOUTB dly qb  vdd vss  clkgen_inv  wn={wn2} wp={wp2} ngn={ng2} ngp={ng2} $ output stage, complement side
.ends clkgen_driver

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------

.subckt clkgen vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch

* input buffer
XIN0  clk      clkb_in  vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ light load on bench clock
XIN1  clkb_in  clk_in   vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ drives one NOR input

* cross-coupled NOR pair
* Feedback is taken from the loaded ph1 and ph2 outputs, so a slow output edge
* widens the gap instead of causing overlap. Two slow inverters set the gap.
XF1A  ph1      fb1b     vdd vss  clkgen_inv  wn=0.2u wp=0.45u l=0.56u $ non-overlap delay
XF1B  fb1b     fb1      vdd vss  clkgen_inv  wn=0.2u wp=0.45u l=0.56u $ non-overlap delay
XF2A  ph2      fb2b     vdd vss  clkgen_inv  wn=0.2u wp=0.45u l=0.56u $ non-overlap delay
XF2B  fb2b     fb2      vdd vss  clkgen_inv  wn=0.2u wp=0.45u l=0.56u $ non-overlap delay
XNOR1 clkb_in  fb2      set1     vdd vss  clkgen_nor2  wn=0.4u wp=1.6u  $ small, speed set by chain
XNOR2 clk_in   fb1      set2     vdd vss  clkgen_nor2  wn=0.4u wp=1.6u  $ small, speed set by chain

* early phases
XE1A  set1     early1b  vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ buffer after NOR
XE1B  early1b  early1   vdd vss  clkgen_inv  wn=0.8u wp=1.8u   $ fans out to three gates
XE2A  set2     early2b  vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ buffer after NOR
XE2B  early2b  early2   vdd vss  clkgen_inv  wn=0.8u wp=1.8u   $ fans out to three gates

* The late phase is early OR early-delayed: it rises with the early phase and
* falls one chain delay after it, so the early phases open first.
XD1A  early1   d1a      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XD1B  d1a      d1b      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XD1C  d1b      d1c      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XD1D  d1c      d1d      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XL1N  early1   d1d      late1b   vdd vss  clkgen_nor2  wn=0.4u wp=1.6u  $ OR of early and delayed
XL1I  late1b   late1    vdd vss  clkgen_inv  wn=0.6u wp=1.4u   $ drives output driver
XD2A  early2   d2a      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XD2B  d2a      d2b      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XD2C  d2b      d2c      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XD2D  d2c      d2d      vdd vss  clkgen_inv  wn=0.2u wp=0.4u l=0.4u  $ long L for delay
XL2N  early2   d2d      late2b   vdd vss  clkgen_nor2  wn=0.4u wp=1.6u  $ OR of early and delayed
XL2I  late2b   late2    vdd vss  clkgen_inv  wn=0.6u wp=1.4u   $ drives output driver

* early-path padding, aligns rising edges with the late phases
XP1A  early1   pad1b    vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ matches NOR delay
XP1B  pad1b    pad1     vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ matches inverter delay
XP2A  early2   pad2b    vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ matches NOR delay
XP2B  pad2b    pad2     vdd vss  clkgen_inv  wn=0.4u wp=0.9u   $ matches inverter delay

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

XDRV1  late1  ph1  ph1b  vdd vss  clkgen_driver  wn1=1u   wp1=2.4u wnt=1u   wpt=2u   wn2=3u   wp2=7u   ng2=3  $ 120 fF a side
XDRV1E pad1   ph1e ph1eb vdd vss  clkgen_driver  wn1=0.3u wp1=0.7u wnt=0.3u wpt=0.6u wn2=1u   wp2=2.4u ng2=1  $ 30 fF a side
XDRV2  late2  ph2  ph2b  vdd vss  clkgen_driver  wn1=0.5u wp1=1.2u wnt=0.5u wpt=1u   wn2=1.6u wp2=3.6u ng2=2  $ 60 fF a side
XDRV2E pad2   ph2e ph2eb vdd vss  clkgen_driver  wn1=0.3u wp1=0.7u wnt=0.3u wpt=0.6u wn2=1u   wp2=2.4u ng2=1  $ 30 fF a side

* comparator latch clock, the inverse of ph1e
XLA   pad1     latcha   vdd vss  clkgen_inv  wn=0.3u wp=0.7u   $ taper stage
XLB   latcha   latchb   vdd vss  clkgen_inv  wn=0.6u wp=1.4u   $ taper stage
XLC   latchb   latch    vdd vss  clkgen_inv  wn=1.6u wp=3.6u ngn=2 ngp=2  $ six comparators, 60 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XW1   ph1    vss  cparasitic c=20f   $ runs along both MDAC sides
XW1B  ph1b   vss  cparasitic c=20f   $ runs along both MDAC sides
XW1E  ph1e   vss  cparasitic c=10f   $ top-plate switches only
XW1EB ph1eb  vss  cparasitic c=10f   $ top-plate switches only
XW2   ph2    vss  cparasitic c=15f   $ feedback switches, both sides
XW2B  ph2b   vss  cparasitic c=15f   $ feedback switches, both sides
XW2E  ph2e   vss  cparasitic c=10f   $ next-stage sampling edge
XW2EB ph2eb  vss  cparasitic c=10f   $ next-stage sampling edge
XWL   latch  vss  cparasitic c=15f   $ spans six comparators

.ends clkgen
