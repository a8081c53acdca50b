Two-pole loop with a known loop gain, for the Tian probe
* y -> gain -100 -> poles at 100 kHz and 10 MHz -> divider by 2 -> x, so T = 50 / ((1 + s/p1)(1 + s/p2))
e1 a 0 y 0 -100
r1 a b 1k
c1 b 0 1.59155n
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 15.9155p
e3 out 0 d 0 1
r3 out x 1k
r4 x 0 1k
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
.control
set wr_vecnames
set wr_singlescale
ac dec 100 1k 1g
let v_x = v(x)
let i_x = i(vprobe)
wrdata outer_voltage.txt v_x i_x
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 100 1k 1g
let v_x = v(x)
let i_x = i(vprobe)
wrdata outer_current.txt v_x i_x
.endc
.end
