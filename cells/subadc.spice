* ------------------------------------------------------------------------------
* subadc.spice : threshold ladder and six comparators
* ------------------------------------------------------------------------------

.include ladder.spice
.include comparator.spice

.subckt subadc vdd vss inp inn refp refn clk
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
xladder  refp refn tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 vss  ladder

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------
* Every comparator draws a gate charge from its inputs and its taps when it
* starts to evaluate. The ladder taps recover through kilohms, the driven input
* through far less, and the difference reads as a threshold shift of several
* tens of mV on the outer comparators. Each comparator therefore takes its input
* through rppd of about the kickback impedance of its own taps, so both pairs
* see the same disturbance. The lengths were set by nominal threshold runs.
xrinp5  inp  inp5  vss  rppd  w=1u  l=10.5u   $ matches tap kickback impedance
xrinn5  inn  inn5  vss  rppd  w=1u  l=10.5u   $ matches tap kickback impedance
xrinp4  inp  inp4  vss  rppd  w=1u  l=18u     $ matches tap kickback impedance
xrinn4  inn  inn4  vss  rppd  w=1u  l=18u     $ matches tap kickback impedance
xrinp3  inp  inp3  vss  rppd  w=1u  l=24u     $ matches tap kickback impedance
xrinn3  inn  inn3  vss  rppd  w=1u  l=24u     $ matches tap kickback impedance
xrinp2  inp  inp2  vss  rppd  w=1u  l=24u     $ matches tap kickback impedance
xrinn2  inn  inn2  vss  rppd  w=1u  l=24u     $ matches tap kickback impedance
xrinp1  inp  inp1  vss  rppd  w=1u  l=18u     $ matches tap kickback impedance
xrinn1  inn  inn1  vss  rppd  w=1u  l=18u     $ matches tap kickback impedance
xrinp0  inp  inp0  vss  rppd  w=1u  l=10.5u   $ matches tap kickback impedance
xrinn0  inn  inn0  vss  rppd  w=1u  l=10.5u   $ matches tap kickback impedance

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
xcmp5  vdd vss inp5 inn5 tp5 tn5 clk outp5 outn5  comparator
xcmp4  vdd vss inp4 inn4 tp4 tn4 clk outp4 outn4  comparator
xcmp3  vdd vss inp3 inn3 tp3 tn3 clk outp3 outn3  comparator
xcmp2  vdd vss inp2 inn2 tp2 tn2 clk outp2 outn2  comparator
xcmp1  vdd vss inp1 inn1 tp1 tn1 clk outp1 outn1  comparator
xcmp0  vdd vss inp0 inn0 tp0 tn0 clk outp0 outn0  comparator

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xctp5  tp5  vss  cparasitic  c=5f     $ tap line to one comparator
xctp4  tp4  vss  cparasitic  c=5f     $ tap line to one comparator
xctp3  tp3  vss  cparasitic  c=5f     $ tap line to one comparator
xctp2  tp2  vss  cparasitic  c=5f     $ tap line to one comparator
xctp1  tp1  vss  cparasitic  c=5f     $ tap line to one comparator
xctp0  tp0  vss  cparasitic  c=5f     $ tap line to one comparator
xctn5  tn5  vss  cparasitic  c=5f     $ tap line to one comparator
xctn4  tn4  vss  cparasitic  c=5f     $ tap line to one comparator
xctn3  tn3  vss  cparasitic  c=5f     $ tap line to one comparator
xctn2  tn2  vss  cparasitic  c=5f     $ tap line to one comparator
xctn1  tn1  vss  cparasitic  c=5f     $ tap line to one comparator
xctn0  tn0  vss  cparasitic  c=5f     $ tap line to one comparator
xcclk  clk  vss  cparasitic  c=30f    $ clock spine along six comparators
xcinp  inp  vss  cparasitic  c=15f    $ input line along six comparators
xcinn  inn  vss  cparasitic  c=15f    $ input line along six comparators

.ends subadc
