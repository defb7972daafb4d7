noise bandwidth of a single 1 kHz pole
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 159.155n
.control
setcs column_lib = $ROOT/benches/lib
ac dec 100 1 100meg
set bandwidth_of = "v(SIGNAL)"
source $column_lib/noise_bandwidth.ngs
echo noise_bandwidth = $noise_bandwidth
.endc
.end
