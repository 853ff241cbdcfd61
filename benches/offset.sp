offset bench
* ---------------------------------------------------------------------------
* offset.sp   input-referred offset of track-and-hold pair and comparator
* ---------------------------------------------------------------------------

.include benches/offset.inc

.control
set num_threads=1
save v(better) v(vdd) v(best)

* Untrimmed offset, bisection on the step between the two samples
* A decision left between the rails, or a result at either end of the range, prints no figure.
* The window holds the trim's fixed part (about +5 mV at tt) and four sigma
* of mismatch on either side, and 7 steps resolve 0.6 mV, which adds
* under 1 % to a sigma of 3 mV.
set low     = -0.04
set high    =  0.04
set resolved = 1
repeat 7
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam delta = $middle
  reset
  tran 50p 66n
  meas tran decision find v(better) at=65n
  meas tran supply   find v(vdd)    at=65n
  if decision > 0.8*supply
    set high = $middle
  else
    set low = $middle
    if decision > 0.2*supply
      set resolved = 0
    end
  end
end
let result = ($low + $high)/2
if $resolved = 0
  echo offset bench: the comparator did not resolve a decision
else
  if abs(result) > 0.0396
    echo offset bench: the switching point lies outside +-40 mV
  else
    let offset_mv = result*1e3
    print offset_mv
  end
end

* Droop of the best-so-far hold over 33 ns
meas tran best_start find v(best) at=16n
meas tran best_end   find v(best) at=49n
let droop_mv = (best_end - best_start)*1e3
print droop_mv
.endc
.end
