# CI time

The whole sign-off run (`bash .ci/run` in a fresh clone with an empty HOME, on this machine's 8
cores) took 41.4 minutes of wall time in its spec check. The table below comes from
`tools/ci_time.py` on that run's folder. report.json gives only the wall time of each check, so
each run's time is taken from its own files, from the command line that signoff writes when it
starts ngspice to the run's last log. Each run is one single-threaded ngspice, so the minutes are
close to CPU minutes, but the machine also carried other simulations at the time.

| bench | runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| deskew | 3 | 13.0 | 4.4 (slow) |
| duty_mismatch | 3 | 10.3 | 3.9 (typical_sample_1) |
| lane | 3 | 112.2 | 41.4 (fast) |
| sampler | 60 | 48.3 | 1.1 (fast_sample_19) |
| spine | 3 | 34.2 | 15.2 (slow) |
| all | 72 | 218.0 | |

The spine run at fast in that run failed at its operating point and was mended afterwards (see
`doc/notes/spine-operating-point.md`), so its time here is that of the failed run.

We note the following:

- The lane sets the wall time. Each corner runs about 40 minutes, against the plan's estimate of
  one CPU second a bit (about 3 minutes), because the deck holds about 2,550 PSP transistors.
- On 8 cores the run fits the 30-minute aim only once the lane gets cheaper. On 2 cores the same
  218 minutes would take close to two hours, which is at the 120-minute limit of a CI run. The
  run on 2 cores has not been made.
- The block and review benches (`make review`) are not part of CI.
