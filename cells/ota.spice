* ------------------------------------------------------------------------------
* ota.spice : two-stage Miller OTA with switched-capacitor CMFB
* ------------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ibias sink and stage 1 PMOS master
xmbn    ibias ibias vss   vss   sg13_lv_nmos w=80u  l=4u   ng=16 $ 0.25 uA/um, same density as the stage 1 loads
xmbn2   vbpm  ibias vss   vss   sg13_lv_nmos w=40u  l=4u   ng=8  $ 10 uA
xmbn3   vbp   vbnc  vbpm  vss   sg13_lv_nmos w=10u  l=0.5u ng=2  $ cascode, holds xmbn2 at the load drain level
xmbp    vbp   vbp   vdd   vdd   sg13_lv_pmos w=4u   l=0.5u m=4   $ unit 4u/0.5u carries 2.5 uA

* stage 2 PMOS master
xmbn4   vbp2m ibias vss   vss   sg13_lv_nmos w=40u  l=4u   ng=8  $ 10 uA
xmbn5   vbp2  vbnc  vbp2m vss   sg13_lv_nmos w=10u  l=0.5u ng=2  $ cascode as xmbn3
xmbp2   vbp2  vbp2  vdd   vdd   sg13_lv_pmos w=12.4u l=0.7u ng=2  $ 1/45 of a stage 2 load

* NMOS cascode gate: replica diode on a resistor puts the load drains near 0.2 V
xmpbnc  vbnc  vbp   vdd   vdd   sg13_lv_pmos w=4u   l=0.5u m=4   $ 10 uA
xmnbnc  vbnc  vbnc  rbnc  vss   sg13_lv_nmos w=40u  l=4u   ng=8  $ same density as the NMOS cascodes
xrbnc   rbnc  vss   vss         rppd         w=0.5u l=35u        $ 18 kohm

* vbnc and vbp need each other. xmsu charges vbnc and its 10 pF of cascode
* gates until vbp carries current, then xmsup lifts its gate to vdd.
xmsu    vbnc  sug   vdd   vdd   sg13_lv_pmos w=2u   l=0.5u ng=1  $ tens of uA while the bias is off
xmsup   sug   vbp   vdd   vdd   sg13_lv_pmos w=12u  l=0.5u ng=3  $ releases once the master carries 30% of its current
xmsun   sug   vdd   vss   vss   sg13_lv_nmos w=0.5u l=20u  ng=1  $ about 1 uA, holds sug low until then

* PMOS cascode gate hangs from the tail node, so the input pair keeps about
* 0.2 V (5 uA in 44 kohm) while the tail level moves with the corner
xrpc    tail  pcs   vss         rppd         w=0.5u l=85u        $ 44 kohm
xmpcd   vbpc  vbpc  pcs   vdd   sg13_lv_pmos w=16.4u l=0.35u ng=2 $ same density as the PMOS cascodes
xmpcs   vbpc  ibias vss   vss   sg13_lv_nmos w=20u  l=4u   ng=4  $ 5 uA

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

xmtail  tail  vbp   vdd   vdd   sg13_lv_pmos w=4u   l=0.5u m=36  $ 90 uA: 2 x 30 to the loads, 25 steered, 5 for vbpc

* input pair, bulk on vdd: the body effect lifts the tail level and gives
* the cascodes below room at the fast corner
xmip    d1p   inp   tail  vdd   sg13_lv_pmos w=35u  l=0.35u ng=7 $ 0.8 uA/um, L above minimum for gain, input cap about 70 fF
xmin    d1n   inn   tail  vdd   sg13_lv_pmos w=35u  l=0.35u ng=7 $ as xmip

* The CMFB steers part of the tail current to ground. Steering is the only
* place in stage 1 where a rising control voltage raises the stage 1 output,
* which the loop sign through the inverting second stage needs.
xmst    vss   cmfb  tail  vdd   sg13_lv_pmos w=15u  l=0.3u ng=3  $ 0.6 x input pair, about 25 uA at cmfb = vcmi

xmpcp   o1p   vbpc  d1p   vdd   sg13_lv_pmos w=100u l=0.35u ng=20 $ wide for a low saturation voltage at ss_hot, short for its source pole
xmpcn   o1n   vbpc  d1n   vdd   sg13_lv_pmos w=100u l=0.35u ng=20 $ as xmpcp

xmncp   o1p   vbnc  s1p   vss   sg13_lv_nmos w=120u l=4u   ng=24 $ long for gain, wide for room at ff_hot where o1 is lowest
xmncn   o1n   vbnc  s1n   vss   sg13_lv_nmos w=120u l=4u   ng=24 $ as xmncp

xmnlp   s1p   ibias vss   vss   sg13_lv_nmos w=120u l=4u   ng=24 $ 30 uA, long for output resistance
xmnln   s1n   ibias vss   vss   sg13_lv_nmos w=120u l=4u   ng=24 $ as xmnlp

* ------------------------------------------------------------------------------
* Stage 2 and compensation
* ------------------------------------------------------------------------------

xmn2p   outp  o1p   vss   vss   sg13_lv_nmos w=90u  l=1.2u ng=18 $ 450 uA for the output pole; o1 from 0.35 V (ff_hot) to 0.47 V (ss_cold)
xmn2n   outn  o1n   vss   vss   sg13_lv_nmos w=90u  l=1.2u ng=18 $ as xmn2p

xmp2p   outp  vbp2  vdd   vdd   sg13_lv_pmos w=560u l=0.7u ng=70 $ 450 uA, stays saturated at outp 0.85 V and 1.08 V
xmp2n   outn  vbp2  vdd   vdd   sg13_lv_pmos w=560u l=0.7u ng=70 $ as xmp2p

xrzp    o1p   zp    vss         rppd         w=2u   l=44u        $ 5.7 kohm, zero about twice the loop crossover
xrzn    o1n   zn    vss         rppd         w=2u   l=44u        $ as xrzp
xccp    zp    outp              cap_cmim     w=13u  l=13u       $ 254 fF, loop crossover near 42 MHz at tt
xccn    zn    outn              cap_cmim     w=13u  l=13u       $ as xccp

* ------------------------------------------------------------------------------
* Equalisation during ph1
* ------------------------------------------------------------------------------

xmeq1   o1p   ph1   o1n   vss   sg13_lv_nmos w=2u   l=0.3u ng=1  $ o1 sits near 0.45 V, NMOS alone is enough
xmeqn   outp  ph1   outn  vss   sg13_lv_nmos w=4u   l=0.3u ng=1  $ output TG, NMOS half
xmeqp   outp  ph1b  outn  vdd   sg13_lv_pmos w=8u   l=0.3u ng=2  $ output TG, carries it near 0.65 V at ss_cold

* ------------------------------------------------------------------------------
* CMFB
* ------------------------------------------------------------------------------

* sense
xcsp    outp  cmfb              cap_cmim     w=5.8u l=5.8u       $ 50 fF, small load on the outputs
xcsn    outn  cmfb              cap_cmim     w=5.8u l=5.8u       $ as xcsp

* The refresh caps come as a 12:21 pair, one charged to vcm and one emptied
* in ph2. Shared with the sense caps in ph1 they set out - cmfb to 12/33 of
* vcm (0.218 V), so cmfb settles near vcmi with no internal reference. The
* level follows the steering threshold over corners, and this ratio holds the
* output common mode of the drawn core between 0.58 V (ff_hot) and 0.64 V
* (ss_cold). The schematic, without the wiring, sits about 0.07 V lower.
* They total about four times the sense caps, so four fifths of the error goes
* each cycle after power-up; they load the outputs only while these are shorted.
xcrtp   rtp   rbp               cap_cmim     w=2u   l=2u   m=12  $ 12 units of 6.3 fF
xcrtn   rtn   rbn               cap_cmim     w=2u   l=2u   m=12  $ as xcrtp
xcetp   etp   ebp               cap_cmim     w=2u   l=2u   m=21  $ 21 units of 6.3 fF
xcetn   etn   ebn               cap_cmim     w=2u   l=2u   m=21  $ as xcetp

* ph2: charge and empty
xmr1n   rtp   ph2   vcm   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ small, 60 fF settles in well under 1 ns
xmr1p   rtp   ph2b  vcm   vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr2n   rtn   ph2   vcm   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr2p   rtn   ph2b  vcm   vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr3    rbp   ph2   vss   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr4    rbn   ph2   vss   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr5    etp   ph2   vss   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr6    etn   ph2   vss   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr7    ebp   ph2   vss   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr8    ebn   ph2   vss   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n

* ph1: across the sense caps
xms1n   rtp   ph1   outp  vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xms1p   rtp   ph1b  outp  vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xms2n   rtn   ph1   outn  vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xms2p   rtn   ph1b  outn  vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xms3n   etp   ph1   outp  vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xms3p   etp   ph1b  outp  vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xms4n   etn   ph1   outn  vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xms4p   etn   ph1b  outn  vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
* In ph2 the next four are off with cmfb about 0.3 V above their grounded
* side, and whatever they leak the sense caps take from the outputs. At ff
* and 105 C a 0.5/0.3 um device leaks 5.1 nA there and a 0.5/0.13 um one
* 0.74 nA, as the halo implant lifts the threshold of the shortest devices.
xms5    rbp   ph1   cmfb  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size, little charge into cmfb; shortest L leaks least when off (halo)
xms6    rbn   ph1   cmfb  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xms5
xms7    ebp   ph1   cmfb  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xms5
xms8    ebn   ph1   cmfb  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xms5

* Charge from the four switches above shifts the output level in ph2 by
* several times its own size, so a dummy of half their total takes it back.
xmsd    cmfb  ph1b  cmfb  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 $ half of 4 x 0.5u

.ends ota
