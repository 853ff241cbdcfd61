stress_stop: settled amplifier at code 8, RF input stopping and restarting, en falling
* ---------------------------------------------------------------------------
* stress_stop.sp   stop events from a settled state at a held code
* ---------------------------------------------------------------------------

.include cells/lastune.spice
.include benches/stop_events.inc

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The run ends 40 ns after en falls.
.control
set num_threads=1
tran 8p 261n
.endc
.end
