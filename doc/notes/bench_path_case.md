# Bench library path lowered by ngspice

A clean clone under /tmp/ci.hLqP ran `.ci/run`, and dll_lock failed at every corner with "/tmp/ci.hlqp/main/benches/lib/lock_error.ngs: No such file or directory". The decks kept the folder of their shared control scripts in a variable (`set dll_lib = $ROOT/benches/lib`), and ngspice's `set` lowers the case of the value, so a project path with capitals pointed nowhere. The same held for cp_loop, relock, the comparator benches, ramp, switches and the test cases that source the scripts. Quoting the value does not help.

The decks and test cases now use `setcs`, which keeps the case. From a clone under /tmp/UpCase (22 Dec 2026) the project's tests passed and cp_loop, switches, comparator_noise, ramp, az_loop and comparator_delay gave their figures at tt.
