* ------------------------------------------------------------------------------
* references.spice : drive of the reference and common-mode pins
* ------------------------------------------------------------------------------
* What the stage needs from outside: a buffer that holds each pin within
* 0.1 ohm at DC, where the ladder draws 60 uA from refp to refn, and within
* 5 ohm (refp, refn) or 10 ohm (vcm, vcmi) up to 100 MHz, each pin decoupled
* by 20 pF to ground next to the stage. The inductor stands for the loop
* gain of the buffer falling with frequency.

.subckt references refp_s refn_s vcm_s vcmi_s refp refn vcm vcmi vss
Rrefp  refp_s  refpl  0.1                                   $ buffer output at DC
Lrefp  refpl   refp   8n                                    $ 5 ohm at 100 MHz
Rrefph refpl   refp   5                                     $ open-loop output resistance
Rrefn  refn_s  refnl  0.1                                   $ as refp
Lrefn  refnl   refn   8n
Rrefnh refnl   refn   5
Rvcm   vcm_s   vcml   0.1                                   $ common-mode buffer
Lvcm   vcml    vcm    16n                                   $ 10 ohm at 100 MHz
Rvcmh  vcml    vcm    10
Rvcmi  vcmi_s  vcmil  0.1                                   $ as vcm
Lvcmi  vcmil   vcmi   16n
Rvcmih vcmil   vcmi   10
XDRP   refp  vss  cap_cmim w=115u l=115u                    $ 20 pF decoupling
XDRN   refn  vss  cap_cmim w=115u l=115u                    $ as XDRP
XDCM   vcm   vss  cap_cmim w=115u l=115u                    $ as XDRP
XDCI   vcmi  vss  cap_cmim w=115u l=115u                    $ as XDRP
.ends references
