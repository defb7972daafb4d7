phase error of synthetic feedback edges against a 100 MHz reference
vref ref 0 pulse(0 1.8 10n 100p 100p 4.9n 10n)
vfb fb 0 pwl(FB_WAVE)
rref ref 0 1k
rfb fb 0 1k
.control
setcs dll_lib = $ROOT/benches/lib
tran 20p END_TIME 0 20p
set lock_ref = "v(ref)"
set lock_fb = "v(fb)"
set lock_level = 0.9
set lock_period = 10e-9
set lock_from = 10e-9
set lock_edges = EDGES
set lock_settled = SETTLED
set lock_band = 40e-12
source $dll_lib/lock_error.ngs
if lock_failed > 0
  echo edges missing
else
  let worst_ps = lock_worst * 1e12
  let last_miss_ns = lock_last_miss * 1e9
  echo worst_ps = $&worst_ps
  echo last_miss_ns = $&last_miss_ns
  echo gain = $&lock_gain
end
.endc
.end
