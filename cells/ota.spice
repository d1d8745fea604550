* ------------------------------------------------------------------------------
* ota.spice : two-stage Miller OTA with referenced switched-capacitor CMFB
* ------------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn vcm vcmi ibias ph1 ph1b ph2 ph2b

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
* CMFB reference
* ------------------------------------------------------------------------------

* A one-sixth replica of stage 1 with its input at vcmi gives vb, the
* steering gate voltage at which the tail splits as it must at balance. The
* input replica is held at the load current by the loop through xmrf, which
* sinks whatever the tail replica has left into the diode xmrs.
xmrt    tailr vbp   vdd   vdd   sg13_lv_pmos w=4u   l=0.5u m=6   $ 1/6 of xmtail, same drain level
xmri    d1r   vcmi  tailr vdd   sg13_lv_pmos w=12.6u l=0.35u ng=3 $ 1/6 of the pair, 8% wider for the vbpc share
xmrp    dr    vbpc  d1r   vdd   sg13_lv_pmos w=36u  l=0.35u ng=7 $ cascode density, holds d1r at the pair's drain level
xmrc    dr    vbnc  sr    vss   sg13_lv_nmos w=43.3u l=4u  ng=9  $ cascode density as xmncp
xmrl    sr    ibias vss   vss   sg13_lv_nmos w=43.3u l=4u  ng=9  $ 10.8 uA, 1/6 of both loads and xmpcs
xmrf    vb    dr    vss   vss   sg13_lv_nmos w=1.5u l=1.2u ng=1  $ puts dr near o1, room for both cascodes
* xcrc goes to vdd so that dr comes up with the supply. The replica then
* starts from above its level, where xmrf and the full sink current pull it
* down, rather than from below, where only the steering share charges it.
xcrc    dr    vdd               cap_cmim     w=20u  l=20u        $ 0.6 pF, 62 deg in the replica loop with the refresh caps on vb

* The diode has about 0.5 V across it where xmst has the full tail level,
* and DIBL at 0.3 um lowers vb by a few mV, which puts the outputs up to
* 9 mV above vcm. A wider diode moves every corner down but spreads them more.
xmrs    vb    vb    tailr vdd   sg13_lv_pmos w=2.5u l=0.3u ng=1  $ 1/6 of xmst

* ------------------------------------------------------------------------------
* CMFB
* ------------------------------------------------------------------------------

* The refresh caps are charged to vcm - vb in ph2 and put across the sense
* caps in ph1, so out - cmfb settles at vcm - vb and the outputs at vcm when
* cmfb is at vb. They load the outputs only while these are shorted, and at
* four times the sense caps four fifths of an error goes each cycle.

* sense
xcsp    outp  cmfb              cap_cmim     w=5.8u l=5.8u       $ 50 fF, small load on the outputs
xcsn    outn  cmfb              cap_cmim     w=5.8u l=5.8u       $ as xcsp

* refresh
xcrtp   rtp   rbp               cap_cmim     w=2u   l=2u   m=33  $ 33 units of 6.3 fF
xcrtn   rtn   rbn               cap_cmim     w=2u   l=2u   m=33  $ as xcrtp

* ph2: charge to vcm - vb
xmr1n   rtp   ph2   vcm   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ small, 0.2 pF settles in a few ns
xmr1p   rtp   ph2b  vcm   vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr2n   rtn   ph2   vcm   vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr2p   rtn   ph2b  vcm   vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr3    rbp   ph2   vb    vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xmr4    rbn   ph2   vb    vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n

* Half the channel of xmr3 and xmr4 stays on the bottom plate as they open,
* which raised the output level by 5 to 9 mV. These dummies take it back.
xmrd3   rbp   ph2b  rbp   vss   sg13_lv_nmos w=0.5u l=0.3u ng=1  $ half of xmr3
xmrd4   rbn   ph2b  rbn   vss   sg13_lv_nmos w=0.5u l=0.3u ng=1  $ half of xmr4

* ph1: across the sense caps
xms1n   rtp   ph1   outp  vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xms1p   rtp   ph1b  outp  vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n
xms2n   rtn   ph1   outn  vss   sg13_lv_nmos w=1u   l=0.3u ng=1  $ as xmr1n
xms2p   rtn   ph1b  outn  vdd   sg13_lv_pmos w=1u   l=0.3u ng=1  $ as xmr1n

* In ph2 the next two are off with vb on one side and cmfb on the other,
* which sit within millivolts of each other, so they leak next to nothing
* at 105 C.
xms5    rbp   ph1   cmfb  vss   sg13_lv_nmos w=0.5u l=0.3u ng=1  $ half size, little charge into cmfb
xms6    rbn   ph1   cmfb  vss   sg13_lv_nmos w=0.5u l=0.3u ng=1  $ as xms5

* Charge from the two switches above shifts the output level in ph2 by
* several times its own size, so a dummy of half their total takes it back.
xmsd    cmfb  ph1b  cmfb  vss   sg13_lv_nmos w=0.5u l=0.3u ng=1  $ half of 2 x 0.5u

.ends ota
