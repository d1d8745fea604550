* BUDSET stage: start-up from a supply ramp with empty capacitors
.include ../cells/budset.spice
.include next_stage.spice
.include references.spice
.include trim_codes.spice
.include stage_fixture.spice

* supplies, references and bias ramped together; the clock runs once they are up
.param supply_from=0 supply_ramp=100n clock_start=105n

* ------------------------------------------------------------------ input
* alternates between two D regions
Vinp   inp_s   vcm_in  pulse(+0.205 -0.13 80n 1n 1n 99n 200n)

* the residues alternate, +0.14 V at D = +3 and -0.04 V at D = -2, and the
* next stage's decision follows them halfway through each ph2
Vsign  sign_s  0       pulse(0 {vdd} 280n 1n 1n 99n 200n)
Vhold  clk_hold 0      0

* ------------------------------------------------------------------ run
.option method=gear reltol=1e-4
.tran 0.5n 910n uic

.control
run
echo "trim_code = $&trim_used"
let vin = v(inp)-v(inn)
let power = -v(vdd)*i(vdd) - v(refp_s)*i(vrefp) - v(refn_s)*i(vrefn) - v(vcm_s)*i(vvcm) - v(vcmi_s)*i(vvcmi)
let outcm = (v(outp)+v(outn))/2
set wr_singlescale
* time steps near a breakpoint can lie closer than the default 8 digits
set numdgt=15
wrdata startup.dat vin v(xload.held) v(clk) v(ph2e) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0) power v(vdd) outcm v(ph2)
.endc
.end
