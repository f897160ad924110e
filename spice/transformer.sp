.subckt transformer DRAIN DRAINB SEC VDD VSS lp=0.185n ls=0.32n k=0.75 kp=0.5625

* primary halves from the centre tap, secondary to VSS
* Each winding is the inductor_q12 model written out, so that the K elements can name its inductor.
LA VDD DRAIN_Q {lp}
RA DRAIN_Q DRAIN {2*3.14159265*4.0e9*lp/12}
LB DRAINB DRAINB_Q {lp}
RB DRAINB_Q VDD {2*3.14159265*4.0e9*lp/12}
LS VSS SEC_Q {ls}
RS SEC_Q SEC {2*3.14159265*4.0e9*ls/12}

* coupling
* The halves are taken to share only the flux that also links the secondary, so their own
* coupling is k squared. A current drawn from DRAIN pulls SEC down, one from DRAINB pushes it up.
KAS LA LS {k}
KBS LB LS {k}
KAB LA LB {kp}

.ends transformer
