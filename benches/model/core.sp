hayloft-lna core ports, short-circuit noise and stage coefficients

* SUPPLIES
vdda VDDA 0 {vdd}

* BIAS
* PD and PDB are held at their active levels here. With lna_ctrl in place, the sub-threshold
* nodes of its power-on reset stall the tight transient of the tone runs.
vpd PD 0 0
vpdb PDB 0 {vdd}
xbias VDDA 0 PD PDB VBN1 VBN2 VBN3 BIAS_OK lna_bias

xcore VDDA VDDA VDDA 0 X Y W OUT VBN1 VBN2 VBN3 PD PDB lna_core

* PORTS
* Every port is reached through a capacitor, which is an AC short and leaves the port at
* the DC level that the core sets for itself.
vport_x drive_x 0 dc 0 ac 0 sin(0 0 200e6)
cport_x drive_x X 1
vport_y drive_y 0 dc 0 ac 0 sin(0 0 200e6)
cport_y drive_y Y 1
vport_w drive_w 0 dc 0 ac 0 sin(0 0 200e6)
cport_w drive_w W 1
vport_o drive_o 0 dc 0 ac 0 sin(0 0 200e6)
cport_o drive_o OUT 1

* PORT CURRENTS FOR THE NOISE RUNS
hsense_y sense_y 0 vport_y 1
hsense_w sense_w 0 vport_w 1
hsense_o sense_o 0 vport_o 1

.control
set wr_singlescale
set wr_vecnames
set sqrnoise

* FOUR-PORT ADMITTANCE
* In the band for the lumped elements, then at the tone differences and the second harmonics.
foreach port x y w o
  alter vport_$port acmag = 1
  ac lin 14 0.2e9 2.8e9
  wrdata admittance_$port i(vport_x) i(vport_y) i(vport_w) i(vport_o)
  ac dec 20 0.5e6 100e6
  wrdata admittance_low_$port i(vport_x) i(vport_y) i(vport_w) i(vport_o)
  wrdata gates_low_$port v(xcore.g5p) v(xcore.g6n)
  ac lin 35 1.6e9 5e9
  wrdata admittance_high_$port i(vport_x) i(vport_y) i(vport_w) i(vport_o)
  alter vport_$port acmag = 0
end

* SHORT-CIRCUIT NOISE
foreach port y w o
  noise v(sense_$port) vport_x lin 3 2.3e9 2.5e9 1
  setplot previous
  wrdata noise_$port all
end

* STAGE COEFFICIENTS
* Two amplitudes of a 200 MHz tone on each port alone, every other port held, then on each
* stage input together with its output 90 degrees later, which separates the terms in which
* the output swing takes part. The ports go through 10 nF here, because 1 F stalls the
* transient once X is driven.
option reltol=1e-5
alter cport_x 10n
alter cport_y 10n
alter cport_w 10n
alter cport_o 10n
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_x[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_x$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_x[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_y[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_y$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_y[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_w[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_w$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_w[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_o[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_o$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_o[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_x[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_y[sin] = [ 0 $&amplitude 200e6 1.25e-9 ]
  alter @vport_w[sin] = [ 0 $&amplitude 200e6 1.25e-9 ]
  tran 50p 40n 0 50p
  wrdata tone_xq$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_x[sin] = [ 0 0 200e6 ]
alter @vport_y[sin] = [ 0 0 200e6 ]
alter @vport_w[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_y[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_o[sin] = [ 0 $&amplitude 200e6 1.25e-9 ]
  tran 50p 40n 0 50p
  wrdata tone_yq$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_y[sin] = [ 0 0 200e6 ]
alter @vport_o[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_w[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_o[sin] = [ 0 $&amplitude 200e6 1.25e-9 ]
  tran 50p 40n 0 50p
  wrdata tone_wq$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_w[sin] = [ 0 0 200e6 ]
alter @vport_o[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_x[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_y[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_w[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_xi$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_x[sin] = [ 0 0 200e6 ]
alter @vport_y[sin] = [ 0 0 200e6 ]
alter @vport_w[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_y[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_o[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_yi$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_y[sin] = [ 0 0 200e6 ]
alter @vport_o[sin] = [ 0 0 200e6 ]
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_w[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_o[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_wi$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
alter @vport_w[sin] = [ 0 0 200e6 ]
alter @vport_o[sin] = [ 0 0 200e6 ]
.endc
.end
