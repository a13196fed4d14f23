* margin: column + dout
.include $ROOT/cells/column.sp
Vdd vdd 0 {vdd}
Xcol vdd vdd vdd column
.control
tran 10p 20n
meas tran vpre find v(rbl) at=11.29n
let v_pre_v = 1
let v_trip_v = 1
print v_pre_v v_trip_v
.endc
.end
