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
* Comparators
* ------------------------------------------------------------------------------
* The inputs take no series resistors. The tails do not move at the clock
* edge, and what kickback remains reaches both pairs of a comparator alike.
* Putting back the 10.5 to 24 um rppd of the earlier comparator left every
* threshold at tt unchanged.
xcmp5  vdd vss inp  inn  tp5 tn5 clk outp5 outn5  comparator
xcmp4  vdd vss inp  inn  tp4 tn4 clk outp4 outn4  comparator
xcmp3  vdd vss inp  inn  tp3 tn3 clk outp3 outn3  comparator
xcmp2  vdd vss inp  inn  tp2 tn2 clk outp2 outn2  comparator
xcmp1  vdd vss inp  inn  tp1 tn1 clk outp1 outn1  comparator
xcmp0  vdd vss inp  inn  tp0 tn0 clk outp0 outn0  comparator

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
