# lanes: CPU time in CI

The lanes bench runs at tt, ss and ff and over the ten mismatch samples at tt, 13 runs of a
12.5 ns transient (90 input cycles at 100 steps a cycle). On this machine, shared with other
simulations at a load of about 7, the runs took these CPU times (`/usr/bin/time` around `signoff
sim signoff/akaquadclock.toml lanes`):

| Run | CPU time |
|---|---|
| ss, commit 942588d (7.2 GHz) | 47.4 s |
| ff, commit 942588d (7.2 GHz) | 49.5 s |
| ss, commit f26b63e (7.36 GHz) | 48.6 s |
| ff, commit f26b63e (7.04 GHz) | 48.1 s |
| tt and ten samples (-j 2), commit 942588d | 510.7 s, 46.4 s a run |
| tt, commit 764b7fa, at a lighter load | 38.6 s |

So the bench adds about 10.5 CPU-minutes to the CI run. The longer quadrature run (12.5 instead
of 11.1 ns) took 265 s for its ten samples against 256 s before, within the spread of a loaded
machine. With the 157 CPU-minutes of the last clean-clone run, CI comes to about 168 of the 200
CPU-minutes allowed.

A first version of the bench ran 110 input cycles and took 77 s at tt, so the windows were
shortened to 5 cycles each, which still agree within 0.007 ps.

The lane drive of commit eb82882 writes its large devices as repeated two-finger instances,
which takes the lane drive from 200 to 576 devices. Run in ngspice from the tt deck, two
simulations at a time, one run of the bench took 91.8 CPU seconds against 43.2 s for the lane
drive of commit df5615b under the same load. The signoff runs of eb82882 took 1282 s for tt
with its two temperature ends and ten samples (13 runs, 98.6 s a run), and 283 s and 273 s for
ss and ff with their temperature ends (3 runs each). So the bench costs about 49 s more a run.
Over the 13 runs counted above that is about 10.6 CPU-minutes more, and over all 19 runs that
the corner, temperature and mismatch rows now take it is about 15.5 CPU-minutes more.
