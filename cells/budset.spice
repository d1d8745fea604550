* ------------------------------------------------------------------------------
* budset.spice : BUDSET 2.5-bit pipeline stage top
* ------------------------------------------------------------------------------
.include clkgen.spice
.include subadc.spice
.include declogic.spice
.include mdac.spice

.subckt budset vdd vss inp inn outp outn refp refn vcm vcmi ibias clk
+ trim2 trim1 trim0 therm5 therm4 therm3 therm2 therm1 therm0 ph2 ph2b ph2e ph2eb

* ---------------------------------------------------------------- phases
XCLK  vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch clkgen

* ---------------------------------------------------------------- sub-ADC and decode
XSUB  vdd vss inp inn refp refn latch
+     cmpp5 cmpp4 cmpp3 cmpp2 cmpp1 cmpp0 cmpn5 cmpn4 cmpn3 cmpn2 cmpn1 cmpn0 subadc
XDEC  vdd vss cmpp5 cmpp4 cmpp3 cmpp2 cmpp1 cmpp0 cmpn5 cmpn4 cmpn3 cmpn2 cmpn1 cmpn0
+     ph1 ph2 selp2 selp1 selp0 seln2 seln1 seln0 selz2 selz1 selz0
+     therm5 therm4 therm3 therm2 therm1 therm0 declogic

* ---------------------------------------------------------------- MDAC
XMDAC vdd vss inp inn outp outn refp refn vcm vcmi ibias ph1 ph1b ph1e ph1eb ph2 ph2b
+     selp2 selp1 selp0 seln2 seln1 seln0 selz2 selz1 selz0 trim2 trim1 trim0 mdac

* ---------------------------------------------------------------- wire loads
XWL   latch vss cparasitic c=20f                           $ six comparator clocks
XWP1  ph1   vss cparasitic c=30f                           $ sampling switch rows
XWP1B ph1b  vss cparasitic c=30f
XWP2  ph2   vss cparasitic c=20f
XWSP2 selp2 vss cparasitic c=5f
XWSP1 selp1 vss cparasitic c=5f
XWSP0 selp0 vss cparasitic c=5f
XWSN2 seln2 vss cparasitic c=5f
XWSN1 seln1 vss cparasitic c=5f
XWSN0 seln0 vss cparasitic c=5f
XWSZ2 selz2 vss cparasitic c=5f
XWSZ1 selz1 vss cparasitic c=5f
XWSZ0 selz0 vss cparasitic c=5f

.ends budset
