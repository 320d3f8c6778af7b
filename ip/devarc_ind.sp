* devarc_ind: bench model of Devarc's off-core tank inductor (not part of the drawn core).
* 2 nH differential, Q = 10 at 2.44 GHz: series R = 2 pi 2.44 GHz 2 nH / 10 = 3.07 ohm,
* split into two halves so that the model stays symmetric about its (virtual) centre.
* Magic extracts no inductance and the kit gives no inductor model, so this model is
* given to every simulation through spice.include.
.subckt devarc_ind p n
R1 p a 1.535
L1 a b 2n
R2 b n 1.535
.ends devarc_ind
