.subckt lna_l1 RFIN X
* The kit has no inductor model, so L1 is a plain inductor with its loss in series.
l1 RFIN L1MID 3.3n   ; tunes out part of C_X, which lifts S11 at 0.8 GHz and S21 at the top of the band
r1 L1MID X 4.98      ; Q = 10 at 2.4 GHz, 2 pi 2.4G 3.3n / 10
.ends lna_l1
