.subckt lna_l1 RFIN X
* The kit has no inductor model, so L1 is a plain inductor with its loss in series.
l1 RFIN L1MID 2.7n   ; resonates C_X (0.5 to 0.8 pF) near 3.5 GHz and lifts S11 at the top of the band
r1 L1MID X 4.07      ; Q = 10 at 2.4 GHz, 2 pi 2.4G 2.7n / 10
.ends lna_l1
