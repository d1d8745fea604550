* BUDSET stage: reconstruction from code and residue, and power
.include ../cells/budset.spice
.include next_stage.spice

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
* three settling cycles, every D region, then both full-scale ends
Vcmin  vcm_in  0       0.6
Vinp   inp_s   vcm_in  pwl(0n +0.0000 275n +0.0000 276n -0.1250 375n -0.1250
+ 376n -0.0550 475n -0.0550 476n +0.0100 575n +0.0100 576n +0.0650 675n +0.0650
+ 676n +0.1300 775n +0.1300 776n +0.2050 875n +0.2050 876n -0.1850 975n -0.1850
+ 976n +0.2500 1075n +0.2500 1076n -0.2500)
Einn   inn_s   vcm_in  inp_s vcm_in -1
Rinp   inp_s   inp     50
Rinn   inn_s   inn     50

* ------------------------------------------------------------------ stage
XDUT vdd 0 inp inn outp outn refp refn vcm vcmi ibias clk trim2 trim1 trim0
+    therm5 therm4 therm3 therm2 therm1 therm0 ph2 ph2b ph2e ph2eb budset

* ------------------------------------------------------------------ next stage
XLOAD  outp outn ph2 ph2b ph2e ph2b vcmi vdd 0 next_stage

.option method=gear reltol=1e-4
* 1 Gohm on every node lets the operating point converge at ss_cold. It adds
* 1 nA a volt, under 0.1 mV on the summing and CMFB nodes over an amplify phase.
.option rshunt=1e9
.save v(ph2) v(inp) v(inn) v(xload.botp) v(xload.botn) v(xload.topp) v(xload.topn) v(ph2e) v(clk) v(vdd) v(outp) v(outn)
+ v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0)
+ i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi)
.tran 0.5n 1210n

.control
run
let vin = v(inp)-v(inn)
let held = v(xload.botp)-v(xload.topp)-v(xload.botn)+v(xload.topn)
let power = -v(vdd)*i(vdd) - 0.85*i(vrefp) - 0.35*i(vrefn) - 0.6*i(vvcm) - 0.35*i(vvcmi)
set wr_singlescale
let outcm = (v(outp)+v(outn))/2
wrdata stage.dat vin held v(clk) v(ph2e) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0) power v(vdd) outcm v(ph2)
.endc
.end
