* rt_dac8 C2 node against C1, from one share of C1 at VREFH into C2 at VREFL, at ratio codes 0 and 31

.param period=62.5n
vdd vdd 0 {vdd}
vrefl vrefl 0 0.25
vrefh vrefh 0 0.41
ibias vdd ibias 1u
vclk clk 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
* one clock idle, then a one-bit word of 1: SYNC, CONV and DIN rise on the falling edge of the idle clock
vdin din 0 pwl(0 0 31.25n 0 32.25n {vdd} 93.75n {vdd} 94.75n 0)
vsync sync 0 pwl(0 0 31.25n 0 32.25n {vdd} 93.75n {vdd} 94.75n 0)
vconv conv 0 pwl(0 0 31.25n 0 32.25n {vdd} 93.75n {vdd} 94.75n 0)
vr0 rtrim0 0 0
vr1 rtrim1 0 0
vr2 rtrim2 0 0
vr3 rtrim3 0 0
vr4 rtrim4 0 0
vo0 otrim0 0 0
vo1 otrim1 0 0
vo2 otrim2 0 0
vo3 otrim3 0 0
vo4 otrim4 0 0
vo5 otrim5 0 0
xdut vdd 0 vrefl vrefh ibias clk din sync conv rtrim0 rtrim1 rtrim2 rtrim3 rtrim4
+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 out rt_dac8
cload out 0 2p

.control
* the share is read at the end of its P2, while SS is still closed
tran 0.05n 124n
meas tran share0 find v(xdut.c2) at=123.5n
meas tran other0 find v(xdut.c1) at=123.5n
let c2_code0_pct = 100 * ((0.16 / (share0 - 0.25)) - 2)
let c1_c2_split_uv = 1e6 * (other0 - share0)
echo "c2_code0_pct = $&c2_code0_pct"
echo "c1_c2_split_uv = $&c1_c2_split_uv"
alter vr0 dc=1.8
alter vr1 dc=1.8
alter vr2 dc=1.8
alter vr3 dc=1.8
alter vr4 dc=1.8
tran 0.05n 124n
meas tran share31 find v(xdut.c2) at=123.5n
let c2_code31_pct = 100 * ((0.16 / (share31 - 0.25)) - 2)
echo "c2_code31_pct = $&c2_code31_pct"
.endc
.end
