* margin: column + dout
.include $ROOT/cells/column.sp
Vdd vdd 0 {vdd}
Xcol vdd vdd vdd column
.control
op
let v_pre_v = 1
let v_trip_v = 1
print v_pre_v v_trip_v
.endc
.end
