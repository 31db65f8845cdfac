* rppd spread: {count} copies of one rppd under the mismatch library at {corner}, each across 1 V
.lib {kit}/models/cornerMOSlv.lib mos_{process}_mismatch
.lib {kit}/models/cornerRES.lib res_{passive}_mismatch
.lib {kit}/models/cornerCAP.lib cap_{passive}
.option reltol=1e-4
.temp {temp}
.param vdd={supply}
{copies}

.control
set num_threads=1
op
{prints}
.endc
.end
