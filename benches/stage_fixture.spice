* ------------------------------------------------------------------------------
* stage_fixture.spice : supplies, clock and load around the whole stage
* ------------------------------------------------------------------------------
* The deck sets supply_from (the share of every supply, reference and bias at
* time zero), supply_ramp and clock_start, and drives inp_s about vcm_in.

* ---------------------------------------------------------------- supplies
Vdd    vdd     0       pwl(0 {supply_from*vdd}  {supply_ramp} {vdd})
Vrefp  refp_s  0       pwl(0 {supply_from*0.85} {supply_ramp} 0.85)
Rrefp  refp_s  refp    1                               $ buffered reference
Vrefn  refn_s  0       pwl(0 {supply_from*0.35} {supply_ramp} 0.35)
Rrefn  refn_s  refn    1                               $ buffered reference
Vvcm   vcm_s   0       pwl(0 {supply_from*0.6}  {supply_ramp} 0.6)
Rvcm   vcm_s   vcm     10                              $ common-mode buffer
Vvcmi  vcmi_s  0       pwl(0 {supply_from*0.35} {supply_ramp} 0.35)
Rvcmi  vcmi_s  vcmi    10                              $ common-mode buffer
Ibias  vdd     ibias   pwl(0 {supply_from*20u}  {supply_ramp} 20u)   $ the stage's only bias

* ---------------------------------------------------------------- trim code 3
Vtrim2 trim2   0       0
Vtrim1 trim1   0       pwl(0 {supply_from*vdd}  {supply_ramp} {vdd})
Vtrim0 trim0   0       pwl(0 {supply_from*vdd}  {supply_ramp} {vdd})

* ---------------------------------------------------------------- clock, 10 MHz
Vclk   clk_s   0       pulse(0 {vdd} {clock_start} 0.2n 0.2n 49.8n 100n)
Rclk   clk_s   clk     50                              $ clock generator

* ---------------------------------------------------------------- input, differential about vcm
Vcmin  vcm_in  0       pwl(0 {supply_from*0.6}  {supply_ramp} 0.6)
Einn   inn_s   vcm_in  inp_s vcm_in -1
Rinp   inp_s   inp     50                              $ input driver
Rinn   inn_s   inn     50                              $ input driver

* ---------------------------------------------------------------- stage and next stage
XDUT vdd 0 inp inn outp outn refp refn vcm vcmi ibias clk trim2 trim1 trim0
+    therm5 therm4 therm3 therm2 therm1 therm0 ph2 ph2b ph2e ph2eb budset
XLOAD  outp outn ph2 ph2b ph2e ph2b vcmi vdd 0 next_stage

.save v(clk) v(ph2) v(ph2e) v(vdd) v(inp) v(inn) v(outp) v(outn) v(xload.held)
+ v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0)
+ i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi) v(refp_s) v(refn_s) v(vcm_s) v(vcmi_s)
