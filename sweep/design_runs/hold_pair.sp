hold pair: offset between the two holds on one det level
* ---------------------------------------------------------------------------
* hold_pair.sp   offset between the best and present holds
* ---------------------------------------------------------------------------

.include benches/offset.inc

.control
set num_threads=1
save v(best) v(now)

* Both holds track det together from 5 ns and hold at 15 ns, as in the trim.
* The window ends before the strobe at 50 ns, so the latch's kickback stays out.
alterparam delta = 0
alterparam now_at = 5n
reset
tran 50p 49n
meas tran best_held avg v(best) from=40n to=48n
meas tran now_held  avg v(now)  from=40n to=48n
let hold_offset_mv = (now_held - best_held)*1e3
print hold_offset_mv
.endc
.end
