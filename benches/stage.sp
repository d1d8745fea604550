* BUDSET stage: reconstruction from code and residue, power, and a stretched cycle
.include ../cells/budset.spice
.include next_stage.spice
.include references.spice
.include trim_codes.spice
.include stage_fixture.spice

.param supply_from=1 supply_ramp=100n clock_start=5n

* ------------------------------------------------------------------ input
* three settling cycles, every D region, both full-scale ends, then one
* input twice, amplified for a normal and for a stretched phase
Vinp   inp_s   vcm_in  pwl(0n +0.0000 275n +0.0000 276n -0.1250 375n -0.1250
+ 376n -0.0550 475n -0.0550 476n +0.0100 575n +0.0100 576n +0.0650 675n +0.0650
+ 676n +0.1300 775n +0.1300 776n +0.2050 875n +0.2050 876n -0.1850 975n -0.1850
+ 976n +0.2500 1075n +0.2500 1076n -0.2500 1175n -0.2500 1176n +0.1700)

* next stage's decision on each residue, set halfway through our ph2: every
* residue is positive up to the negative full-scale end
Vsign  sign_s  0       pwl(0 {vdd} 1180n {vdd} 1181n 0)

* The last amplify phase runs from 1355 to 1505 ns: this source cancels the
* clock pulse in between, edge for edge.
Vhold  clk_hold 0      pwl(0 0 1405n 0 1405.2n {-vdd} 1455n {-vdd} 1455.2n 0)

* ------------------------------------------------------------------ run
.option method=gear reltol=1e-4
* 1 Gohm on every node lets the operating point converge at ss_cold. It adds
* 1 nA a volt, under 0.1 mV on the summing and CMFB nodes over an amplify phase.
.option rshunt=1e9
.tran 0.5n 1512n

.control
run
echo "trim_code = $&trim_used"
let vin = v(inp)-v(inn)
let power = -v(vdd)*i(vdd) - v(refp_s)*i(vrefp) - v(refn_s)*i(vrefn) - v(vcm_s)*i(vvcm) - v(vcmi_s)*i(vvcmi)
let outcm = (v(outp)+v(outn))/2
set wr_singlescale
* time steps near a breakpoint can lie closer than the default 8 digits
set numdgt=15
wrdata stage.dat vin v(xload.held) v(clk) v(ph2e) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0) power v(vdd) outcm v(ph2)
.endc
.end
