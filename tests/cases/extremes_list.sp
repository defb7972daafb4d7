lowest and highest of a list folded in the given order
v1 a 0 1
r1 a 0 1k
.control
setcs column_lib = $ROOT/benches/lib
op
set extreme_low = 1e30
set extreme_high = -1e30
foreach value VALUES
  set extreme_value = $value
  source $column_lib/extremes.ngs
end
echo lowest = $extreme_low
echo highest = $extreme_high
.endc
.end
