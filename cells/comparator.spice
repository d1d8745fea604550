* ------------------------------------------------------------------------------
* comparator.spice : dynamic latch comparator, differential-difference input
* ------------------------------------------------------------------------------

.subckt comparator vdd vss inp inn refp refn clk outp outn

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Node xa collects the currents of inp and refn, node xb those of inn and
* refp, so da falls first when (inp - inn) > (refp - refn). The clocked
* switches sit above the input devices, so their sources stay at vss and no
* tail node swings at the clock edge. The input devices still draw channel
* charge from their gates on the rising clock, which subadc balances.
xm1   xa    inp   vss   vss  sg13_lv_nmos  w=4u    l=1u    $ 4 um2 for the 10 mV sigma
xm2   xb    inn   vss   vss  sg13_lv_nmos  w=4u    l=1u    $ 4 um2 for the 10 mV sigma
xm3   xb    refp  vss   vss  sg13_lv_nmos  w=4u    l=1u    $ matches the input pair
xm4   xa    refn  vss   vss  sg13_lv_nmos  w=4u    l=1u    $ matches the input pair
xms1  da    clk   xa    vss  sg13_lv_nmos  w=4u    l=0.3u  $ evaluation switch
xms2  db    clk   xb    vss  sg13_lv_nmos  w=4u    l=0.3u  $ evaluation switch

* integration caps
* da and db must fall slowly compared with the latch tail turning on. Without
* these caps they reach vss first, and the gate-drain kick of xmi1 and xmi2
* then sets the latch the wrong way.
xcda  da    vss   cap_cmim      w=8.5u  l=8.5u  $ 108 fF, about 0.5 ns fall at tt
xcdb  db    vss   cap_cmim      w=8.5u  l=8.5u  $ 108 fF, about 0.5 ns fall at tt

* precharge
xmr1  da    clk   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  $ precharge within reset
xmr2  db    clk   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  $ precharge within reset

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* While da and db are high, xmi1 and xmi2 hold both latch nodes at vss. The
* side whose input node falls first is released first and rises.
xmi1  lp    da    vss   vss  sg13_lv_nmos  w=2u    l=0.5u  $ area, offset is divided only by stage one gain
xmi2  ln    db    vss   vss  sg13_lv_nmos  w=2u    l=0.5u  $ area, offset is divided only by stage one gain
xml1  lp    ln    vss   vss  sg13_lv_nmos  w=1u    l=0.5u  $ regeneration, area for offset
xml2  ln    lp    vss   vss  sg13_lv_nmos  w=1u    l=0.5u  $ regeneration, area for offset
xml3  lp    ln    tl    vdd  sg13_lv_pmos  w=2u    l=0.5u  $ regeneration, area for offset
xml4  ln    lp    tl    vdd  sg13_lv_pmos  w=2u    l=0.5u  $ regeneration, area for offset
xmtl  tl    clkb  vdd   vdd  sg13_lv_pmos  w=4u    l=0.3u  $ latch tail, off in reset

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
