tee attenuator of 6 dB between noiseless 50 ohm ports

* PORTS
vport1 port1 0 dc 0 ac 0
rport1 port1 rfin 50 noisy=0
vport2 port2 0 dc 0 ac 0
rport2 port2 rfout 50 noisy=0

* MATCHED 6 DB TEE
* Plain resistors with no temperature coefficient, so they keep their value and make
* noise at the circuit temperature that the test sets.
rseries1 rfin middle 16.6139425
rshunt middle 0 66.9310406
rseries2 middle rfout 16.6139425

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
echo "behaviour $ngbehavior"

* PORT 1 DRIVEN
alter vport1 acmag = 1
ac lin 11 0.5e9 3e9
wrdata port1.txt v(rfin) v(rfout)

* PORT 2 DRIVEN
alter vport1 acmag = 0
alter vport2 acmag = 1
ac lin 11 0.5e9 3e9
wrdata port2.txt v(rfin) v(rfout)

* NOISE
alter vport2 acmag = 0
alter vport1 acmag = 1
noise v(rfout) vport1 lin 11 0.5e9 3e9 1
setplot previous
wrdata noise.txt all
.endc
.end
