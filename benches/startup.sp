* BUDSET stage: start-up from a supply ramp with empty capacitors
.include ../cells/budset.spice
.include next_stage.spice

* ------------------------------------------------------------------ supplies, ramped together
Vdd    vdd     0       pwl(0 0 100n {vdd})
Vrefp  refp_s  0       pwl(0 0 100n 0.85)
Rrefp  refp_s  refp    1
Vrefn  refn_s  0       pwl(0 0 100n 0.35)
Rrefn  refn_s  refn    1
Vvcm   vcm_s   0       pwl(0 0 100n 0.6)
Rvcm   vcm_s   vcm     10
Vvcmi  vcmi_s  0       pwl(0 0 100n 0.35)
Rvcmi  vcmi_s  vcmi    10
Ibias  vdd     ibias   pwl(0 0 100n 20u)
Vtrim2 trim2   0       0
Vtrim1 trim1   0       pwl(0 0 100n {vdd})
Vtrim0 trim0   0       pwl(0 0 100n {vdd})

* ------------------------------------------------------------------ clock, running once the supply is up
Vclk   clk_s   0       pulse(0 {vdd} 105n 0.2n 0.2n 49.8n 100n)
Rclk   clk_s   clk     50

* ------------------------------------------------------------------ input, alternating between two D regions
Vcmin  vcm_in  0       pwl(0 0 100n 0.6)
Vinp   inp_s   vcm_in  pulse(+0.205 -0.13 80n 1n 1n 99n 200n)
Einn   inn_s   vcm_in  inp_s vcm_in -1
Rinp   inp_s   inp     50
Rinn   inn_s   inn     50

* ------------------------------------------------------------------ stage
XDUT vdd 0 inp inn outp outn refp refn vcm vcmi ibias clk trim2 trim1 trim0
+    therm5 therm4 therm3 therm2 therm1 therm0 ph2 ph2b ph2e ph2eb budset

* ------------------------------------------------------------------ next stage
XLOAD  outp outn ph2 ph2b ph2e ph2b vcmi vdd 0 next_stage

.option method=gear reltol=1e-4
.save v(ph2) v(inp) v(inn) v(xload.botp) v(xload.botn) v(xload.topp) v(xload.topn) v(ph2e) v(clk) v(vdd) v(outp) v(outn)
+ v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0)
+ i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi) v(refp_s) v(refn_s) v(vcm_s) v(vcmi_s)
.tran 0.5n 1110n uic

.control
run
let vin = v(inp)-v(inn)
let held = v(xload.botp)-v(xload.topp)-v(xload.botn)+v(xload.topn)
let power = -v(vdd)*i(vdd) - v(refp_s)*i(vrefp) - v(refn_s)*i(vrefn) - v(vcm_s)*i(vvcm) - v(vcmi_s)*i(vvcmi)
let outcm = (v(outp)+v(outn))/2
set wr_singlescale
wrdata startup.dat vin held v(clk) v(ph2e) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0) power v(vdd) outcm v(ph2)
.endc
.end
