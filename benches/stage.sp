* BUDSET stage: reconstruction from code and residue, and power
.include ../cells/budset.spice

* ------------------------------------------------------------------ supplies
Vdd    vdd     0       {vdd}
Vrefp  refp_s  0       0.85
Rrefp  refp_s  refp    1
Vrefn  refn_s  0       0.35
Rrefn  refn_s  refn    1
Vvcm   vcm_s   0       0.6
Rvcm   vcm_s   vcm     10
Vvcmi  vcmi_s  0       0.35
Rvcmi  vcmi_s  vcmi    10
Ibias  vdd     ibias   20u
Vtrim2 trim2   0       0
Vtrim1 trim1   0       {vdd}
Vtrim0 trim0   0       {vdd}

* ------------------------------------------------------------------ clock, 10 MHz
Vclk   clk_s   0       pulse(0 {vdd} 5n 0.2n 0.2n 49.8n 100n)
Rclk   clk_s   clk     50

* ------------------------------------------------------------------ input
* two settling cycles, then every D region and both full-scale ends
Vcmin  vcm_in  0       0.6
Vinp   inp_s   vcm_in  pwl(0n +0.0000 75n +0.0000 76n +0.0000 175n +0.0000 176n -0.2500
+ 275n -0.2500 276n -0.1850 375n -0.1850 376n -0.1250 475n -0.1250 476n -0.0550
+ 575n -0.0550 576n +0.0100 675n +0.0100 676n +0.0650 775n +0.0650 776n +0.1300
+ 875n +0.1300 876n +0.2050 975n +0.2050 976n +0.2500)
Einn   inn_s   vcm_in  inp_s vcm_in -1
Rinp   inp_s   inp     50
Rinn   inn_s   inn     50

* ------------------------------------------------------------------ stage
XDUT vdd 0 inp inn outp outn refp refn vcm vcmi ibias clk trim2 trim1 trim0
+    therm5 therm4 therm3 therm2 therm1 therm0 ph2 ph2b ph2e ph2eb budset

* ------------------------------------------------------------------ next stage
* 0.25 pF a side, bottom-plate sampled: top plates open on ph2e, inputs on ph2
XLSPN  outp   ph2    lbotp  0    sg13_lv_nmos w=4u l=0.3u
XLSPP  outp   ph2b   lbotp  vdd  sg13_lv_pmos w=8u l=0.3u
XLSNN  outn   ph2    lbotn  0    sg13_lv_nmos w=4u l=0.3u
XLSNP  outn   ph2b   lbotn  vdd  sg13_lv_pmos w=8u l=0.3u
XLCP   ltopp  lbotp  cap_cmim w=12.9u l=12.9u
XLCN   ltopn  lbotn  cap_cmim w=12.9u l=12.9u
XLTP   ltopp  ph2e   vcmi   0    sg13_lv_nmos w=1u l=0.3u
XLTN   ltopn  ph2e   vcmi   0    sg13_lv_nmos w=1u l=0.3u
XLCLR  lbotp  ph2b   lbotn  0    sg13_lv_nmos w=2u l=0.3u

.option method=gear reltol=1e-4
.save v(ph2) v(inp) v(inn) v(lbotp) v(lbotn) v(ltopp) v(ltopn) v(ph2e) v(clk) v(vdd) v(outp) v(outn)
+ v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0)
+ i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi)
.tran 0.5n 1110n

.control
run
let vin = v(inp)-v(inn)
let held = v(lbotp)-v(ltopp)-v(lbotn)+v(ltopn)
let power = -v(vdd)*i(vdd) - 0.85*i(vrefp) - 0.35*i(vrefn) - 0.6*i(vvcm) - 0.35*i(vvcmi)
set wr_singlescale
let outcm = (v(outp)+v(outn))/2
wrdata stage.dat vin held v(clk) v(ph2e) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0) power v(vdd) outcm v(ph2)
.endc
.end
