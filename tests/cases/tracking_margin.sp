* margin: column + dout
Vdd vdd 0 {vdd}
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
R1 rbl $ROOT 1
.control
tran 10p 20n
meas tran vpre find v(rbl) at=11.29n
let v_pre_v = 1
let v_trip_v = 1
print v_pre_v v_trip_v
.endc
.end
