* ------------------------------------------------------------------------------
* stage_fixture.spice : supplies, clock and load around the whole stage
* ------------------------------------------------------------------------------
* The deck includes next_stage.spice, references.spice and trim_codes.spice,
* drives sign_s with the next stage's decision and clk_hold with
* any clock pulse it cancels. It sets supply_from (the share of every supply, reference and bias at
* time zero), supply_ramp and clock_start, and drives inp_s about vcm_in.

* ---------------------------------------------------------------- supplies
Vdd    vdd     0       pwl(0 {supply_from*vdd}  {supply_ramp} {vdd})
Vrefp  refp_s  0       pwl(0 {supply_from*0.85} {supply_ramp} 0.85)
Vrefn  refn_s  0       pwl(0 {supply_from*0.35} {supply_ramp} 0.35)
Vvcm   vcm_s   0       pwl(0 {supply_from*0.6}  {supply_ramp} 0.6)
Vvcmi  vcmi_s  0       pwl(0 {supply_from*0.35} {supply_ramp} 0.35)
XREF   refp_s refn_s vcm_s vcmi_s refp refn vcm vcmi 0 references
Ibias  vdd     ibias   pwl(0 {supply_from*20u}  {supply_ramp} 20u)   $ the stage's only bias

* ---------------------------------------------------------------- trim code of the process
Vtrim2 trim2   0       pwl(0 {supply_from*vdd*trim_bit2} {supply_ramp} {vdd*trim_bit2})
Vtrim1 trim1   0       pwl(0 {supply_from*vdd*trim_bit1} {supply_ramp} {vdd*trim_bit1})
Vtrim0 trim0   0       pwl(0 {supply_from*vdd*trim_bit0} {supply_ramp} {vdd*trim_bit0})

* ---------------------------------------------------------------- clock, 10 MHz
Vclk   clk_s   clk_hold pulse(0 {vdd} {clock_start} 0.2n 0.2n 49.8n 100n)
Rclk   clk_s   clk     50                              $ clock generator

* ---------------------------------------------------------------- input, differential about vcm
Vcmin  vcm_in  0       pwl(0 {supply_from*0.6}  {supply_ramp} 0.6)
Einn   inn_s   vcm_in  inp_s vcm_in -1
Rinp   inp_s   inp     50                              $ input driver
Rinn   inn_s   inn     50                              $ input driver

* ---------------------------------------------------------------- stage and next stage
XDUT vdd 0 inp inn outp outn refp refn vcm vcmi ibias clk trim2 trim1 trim0
+    therm5 therm4 therm3 therm2 therm1 therm0 ph2 ph2b ph2e ph2eb budset
XLOAD  outp outn ph2 ph2b ph2e nxpos nxposb nxneg nxnegb refp refn vcmi vdd 0 next_stage
Rsign  sign_s  sign    50                              $ next stage's comparator
XNEXT  ph2 sign nxpos nxposb nxneg nxnegb vdd 0 next_stage_decision

.save v(clk) v(ph2) v(ph2e) v(vdd) v(inp) v(inn) v(outp) v(outn) v(xload.held)
+ v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0)
+ i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi) v(refp_s) v(refn_s) v(vcm_s) v(vcmi_s)
