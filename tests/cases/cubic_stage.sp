cubic transconductor, tone runs read as the model's core bench writes them

* STAGE
* The stage draws 20 mS times v(x) less 0.5 A/V^3 times v(x)^3 from Y, with 0.3 v(x)^2 v(y),
* -0.2 v(x) v(y)^2 and 0.1 v(y)^3 beside, and the charge 50 pC/V^3 times v(x)^3.
bstage Y 0 i = 0.02 * v(x) - 0.5 * v(x) * v(x) * v(x) + 0.3 * v(x) * v(x) * v(y) - 0.2 * v(x) * v(y) * v(y) + 0.1 * v(y) * v(y) * v(y)
* The charge is a 50 pF capacitor on a copy of v(x)^3, whose current is mirrored into Y,
* because ddt() in a B source integrates less accurately than a capacitor.
bcube cube 0 v = v(x) * v(x) * v(x)
vcharge cube charge 0
ccharge charge 0 50p
fcharge Y 0 vcharge 1
rload X 0 1k
cload Y 0 0.2p

* PORTS
vport_x drive_x 0 dc 0 sin(0 0 200e6)
cport_x drive_x X 10n
vport_y drive_y 0 dc 0 sin(0 0 200e6)
cport_y drive_y Y 10n
rport_w W 0 1k
vport_w drive_w 0 dc 0
vport_o drive_o 0 dc 0
rport_o OUT 0 1k

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-5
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
  alter @vport_x[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_y[sin] = [ 0 $&amplitude 200e6 1.25e-9 ]
  tran 50p 40n 0 50p
  wrdata tone_xq$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_x[sin] = [ 0 $&amplitude 200e6 ]
  alter @vport_y[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_xi$level v(x) v(y) v(w) v(out) i(vport_y) i(vport_w) i(vport_o)
end
.endc
.end
