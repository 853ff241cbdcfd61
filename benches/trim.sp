trim bench
* ---------------------------------------------------------------------------
* trim.sp   comparator offset trim and its residual
* ---------------------------------------------------------------------------

.include benches/offset.inc

.control
set num_threads=1
save v(better) v(vdd) v(best)
set resolved = 1

* Trim by successive approximation, both holds on the same level
* A better decision on equal holds keeps the bit, which adds width on the best side.
alterparam delta = 0
alterparam now_at = 5n
set code   = 0
set weight = 32
repeat 6
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam trim = $trial
  reset
  tran 50p 66n
  meas tran decision find v(better) at=65n
  meas tran supply   find v(vdd)    at=65n
  if decision > 0.8*supply
    set code = $trial
  else
    if decision > 0.2*supply
      set resolved = 0
    end
  end
  let weight = $weight/2
  set weight = "$&weight"
end
* The logic adds one unit after the last bit, so that equal holds are called worse
if $code < 63
  let code_plus = $code + 1
  set code = "$&code_plus"
end
let trim_code = $code
print trim_code

* Trimmed residual, bisection as above at the trim code
alterparam trim = $code
alterparam now_at = 35n
set low     = -0.005
set high    =  0.005
repeat 8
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
  echo trim bench: the comparator did not resolve a trim decision
else
  if abs(result) > 0.0049
    echo trim bench: the trimmed switching point lies outside +-5 mV
  else
    let trimmed_mv = result*1e3
    print trimmed_mv
  end
end
.endc
.end
