* ------------------------------------------------------------------------------
* references.spice : drive of the reference and common-mode pins
* ------------------------------------------------------------------------------
* What the stage needs from outside: a buffer of at most 5 ohm on refp and
* refn and 10 ohm on vcm and vcmi up to the clock rate, each pin decoupled by
* 20 pF to ground next to the stage.

.subckt references refp_s refn_s vcm_s vcmi_s refp refn vcm vcmi vss
Rrefp  refp_s  refp  5                                      $ buffer output resistance
Rrefn  refn_s  refn  5                                      $ as Rrefp
Rvcm   vcm_s   vcm   10                                     $ common-mode buffer
Rvcmi  vcmi_s  vcmi  10                                     $ as Rvcm
XDRP   refp  vss  cap_cmim w=115u l=115u                    $ 20 pF decoupling
XDRN   refn  vss  cap_cmim w=115u l=115u                    $ as XDRP
XDCM   vcm   vss  cap_cmim w=115u l=115u                    $ as XDRP
XDCI   vcmi  vss  cap_cmim w=115u l=115u                    $ as XDRP
.ends references
