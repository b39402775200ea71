* corlap noise: OTA noise of each held loop, for the output noise estimate
.param vdd=1.2 vcm=0.6 vtrim=0.9
* Each loop is closed through its 0 V injection source. The totals include the
* switches and the 10 Mohm bench resistors, so they err high.
.include loops.inc

.control
set num_threads=1
noise v(y1i) vcm dec 20 100 1g
print onoise_total
noise v(y1h) vcm dec 20 100 1g
print onoise_total
noise v(y2i) vcm dec 20 100 1g
print onoise_total
noise v(y2h) vcm dec 20 100 1g
print onoise_total
noise v(y3i) vcm dec 20 100 1g
print onoise_total
noise v(y3h) vcm dec 20 100 1g
print onoise_total
.endc
.end
