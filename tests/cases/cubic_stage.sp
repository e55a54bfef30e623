cubic transconductor, tone runs read as the model's core bench writes them

* STAGE
* The stage draws 20 mS times v(x) less 0.5 A/V^3 times v(x)^3 from Y.
bstage Y 0 i = 0.02 * v(x) - 0.5 * v(x) * v(x) * v(x)
rload X 0 1k
cload Y 0 0.2p

* PORTS
vport_x drive_x 0 dc 0 sin(0 0 200e6)
cport_x drive_x X 10n
vport_y drive_y 0 dc 0
cport_y drive_y Y 10n
rport_w W 0 1k
vport_w drive_w 0 dc 0
vport_o drive_o 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-5
foreach level 1 2
  let amplitude = 0.02 * $level
  alter @vport_x[sin] = [ 0 $&amplitude 200e6 ]
  tran 50p 40n 0 50p
  wrdata tone_x$level v(x) v(y) v(w) i(vport_y) i(vport_w) i(vport_o)
end
.endc
.end
