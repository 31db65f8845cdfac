* LO at 5.79 GHz from 50 ohm a side, 0.3 V peak available a side at lo_db = 0
.param lo_avail={0.3*pow(10, lo_db/20)*lo_on}
vlop lops 0 dc 0 sin(0 {2*lo_avail} 5.79g 0 0 0)
rlop lops lop 50
vlon lons 0 dc 0 sin(0 {-2*lo_avail} 5.79g 0 0 0)
rlon lons lon 50
