# CI time of the sign-off runs

The signoff target of the Makefile runs `signoff run` on every configuration in signoff/ side by side. Each run simulates every bench at the corners of its rows, and a row with samples at each of its 20 seeds. This page gives the CPU seconds of one run of each bench and scales them to the runs that each configuration makes, so that the target's lanes can be planned from it.

## How the runs were timed

sweeps/cpu_time.py ran each bench as `/usr/bin/time -v signoff sim CONFIG BENCH --corner C -j 1 --out build/cpu_time/NAME`, two at a time, and took the user and system time of signoff and every process it waited for. The two runs of 20 seeds used `-j 2` and count as both of the two. The machine has 8 cores and was shared with other work, and the load average lay between 3.1 and 5.8 while these runs were made (column "load"). runs/cpu_time/cpu_time.csv holds every timed run. `python3 sweeps/cpu_time.py --table` prints the scaled table below from it. To time again, list runs in a file as `CONFIG BENCH CORNER SEEDS JOBS`, end it with a line `end`, and run `python3 sweeps/cpu_time.py --queue FILE`.

Runs marked "commit fa7bfba" were made on the benches of that commit, with the staged quadrature p1db bench and the shortened feedthrough benches. Runs on commit 6d13d85 are the benches before those changes.

| configuration | bench | corner | seeds | CPU s | wall | load before and after | tree |
|---|---|---|---|---|---|---|---|
| quadrature | p1db | ss_cold | none | 230.4 | 3:49.88 | 3.10, 3.99 | commit 6d13d85 |
| quadrature | p1db | tt | none | 320.8 | 5:20.17 | 3.10, 3.29 | commit 6d13d85 |
| mixer | feedthrough | tt | 20 | 581.1 | 4:56.40 | 3.29, 3.84 | commit 6d13d85 |
| quadrature | p1db | ss_cold | none | 351.1 | 5:50.26 | 3.69, 4.00 | commit fa7bfba |
| quadrature | p1db | tt | none | 483.8 | 8:02.66 | 3.69, 3.11 | commit fa7bfba |
| quadrature | feedthrough | tt | 20 | 1794.3 | 14:58.22 | 3.11, 3.92 | commit 6d13d85 |
| mixer | feedthrough | tt | 20 | 231.5 | 1:58.32 | 3.92, 3.90 | commit fa7bfba |
| mixer | iip3 | tt | none | 137.1 | 2:16.76 | 3.90, 3.99 | commit fa7bfba |
| mixer | p1db | tt | none | 179.6 | 2:59.19 | 3.90, 4.00 | commit fa7bfba |
| mixer | startup | tt | none | 92.9 | 1:32.51 | 3.99, 4.04 | commit fa7bfba |
| mixer | invariants | tt | none | 123.9 | 2:03.34 | 3.95, 4.00 | commit fa7bfba |
| mixer | model | tt | none | 189.4 | 3:08.83 | 4.00, 3.93 | commit fa7bfba |
| mixer | gain | tt | none | 31.0 | 0:30.69 | 4.00, 4.02 | commit fa7bfba |
| mixer | noise | tt | none | 3.6 | 0:03.25 | 4.02, 4.02 | commit fa7bfba |
| mixer | convert | tt | none | 31.6 | 0:31.23 | 3.93, 4.17 | commit fa7bfba |
| mixer | power | tt | none | 30.4 | 0:30.13 | 4.17, 4.50 | commit fa7bfba |
| mixer | loopgain | tt | none | 2.6 | 0:02.41 | 4.50, 4.54 | commit fa7bfba |
| mixer | resistive | tt | none | 51.2 | 0:50.70 | 4.02, 4.57 | commit fa7bfba |
| quadrature | startup | tt | none | 222.7 | 3:42.08 | 4.57, 4.99 | commit fa7bfba |
| quadrature | iip3 | tt | none | 307.9 | 5:07.15 | 4.54, 4.98 | commit fa7bfba |
| quadrature | gain | tt | none | 77.6 | 1:17.12 | 4.98, 5.15 | commit fa7bfba |
| quadrature | loopgain | tt | none | 3.3 | 0:02.99 | 5.15, 5.14 | commit fa7bfba |
| quadrature | invariants | tt | none | 220.4 (exit 1) | 3:39.88 | 4.91, 5.80 | commit fa7bfba |
| crossings | iip3 | ff_cold_wcs | none | 128.8 | 2:08.49 | 5.14, 4.61 | commit fa7bfba |
| quadrature | feedthrough | tt | 20 | 644.4 | 5:28.72 | 4.61, 4.78 | commit fa7bfba |

The quadrature invariants run failed after its 290 ns transient, when ngspice found none of the vectors it was asked to write (doc/failures.md). Its time stands for the bench, since the transient ran whole.

## Each configuration

Each line multiplies the runs that a configuration makes by the CPU time of one timed run. A bench at tt stands for its other corners, except the crossings iip3 at ff_cold_wcs, the one corner where a second pair used to run. It qualified on its first pair in this run. The schematic configuration's iip3 runs are scaled from the mixer's iip3 at tt, since no run of that configuration was timed. A run of 20 seeds stands for a twentieth of its time a seed. The gain benches of bias, if_buffer, lo_buffer, core and macro run the mixer's gain deck on the same netlists, and those of core_iq and lo_quadrature the quadrature gain deck, so each takes the time of the mixer's or quadrature's gain run. The mismatch configuration's seeds run at ss_hot and ff_cold and are scaled from the mixer's runs at tt without mismatch. Each planted fault is counted as the bench of its row at four corners, which is an upper bound, since a fault run may stop at the first corner that fails.

| configuration | bench | runs | CPU s a run | from | CPU s |
|---|---|---|---|---|---|
| mixer | convert | 4 | 32 | mixer convert tt | 126 |
| mixer | gain | 4 | 31 | mixer gain tt | 124 |
| mixer | iip3 | 4 | 137 | mixer iip3 tt | 548 |
| mixer | power | 1 | 30 | mixer power tt | 30 |
| mixer | feedthrough | 20 | 12 | mixer feedthrough tt | 232 |
| mixer | invariants | 4 | 124 | mixer invariants tt | 496 |
| mixer | loopgain | 4 | 3 | mixer loopgain tt | 10 |
| mixer | startup | 4 | 93 | mixer startup tt | 372 |
| mixer | resistive | 1 | 51 | mixer resistive tt | 51 |
| mixer | noise | 1 | 4 | mixer noise tt | 4 |
| mixer | model | 4 | 189 | mixer model tt | 758 |
| mixer | fault follower_on_one_node (gain) | 4 | 31 | mixer gain tt | 124 |
| mixer | fault locm_replica_on_vss (model) | 4 | 189 | mixer model tt | 758 |
| mixer | fault locm_replica_on_vss_gain (gain) | 4 | 31 | mixer gain tt | 124 |
| quadrature | gain | 4 | 78 | quadrature gain tt | 310 |
| quadrature | invariants | 4 | 220 | quadrature invariants tt, exit 1 | 882 |
| quadrature | loopgain | 4 | 3 | quadrature loopgain tt | 13 |
| quadrature | iip3 | 4 | 308 | quadrature iip3 tt | 1232 |
| quadrature | startup | 4 | 223 | quadrature startup tt | 891 |
| quadrature | feedthrough | 20 | 32 | quadrature feedthrough tt | 644 |
| mismatch | gain | 20 | 31 | mixer gain tt | 620 |
| mismatch | invariants | 20 | 124 | mixer invariants tt | 2478 |
| mismatch | loopgain | 20 | 3 | mixer loopgain tt | 52 |
| crossings | gain | 4 | 31 | mixer gain tt | 124 |
| crossings | iip3 but ff_cold_wcs | 3 | 137 | mixer iip3 tt | 411 |
| crossings | iip3 at ff_cold_wcs | 1 | 129 | crossings iip3 ff_cold_wcs | 129 |
| crossings | invariants | 4 | 124 | mixer invariants tt | 496 |
| schematic | iip3 | 7 | 137 | mixer iip3 tt | 960 |
| core | gain | 4 | 31 | mixer gain tt | 124 |
| macro | gain | 4 | 31 | mixer gain tt | 124 |
| macro | feedthrough | 20 | 12 | mixer feedthrough tt | 232 |
| bias | gain | 4 | 31 | mixer gain tt | 124 |
| if_buffer | gain | 4 | 31 | mixer gain tt | 124 |
| lo_buffer | gain | 4 | 31 | mixer gain tt | 124 |
| core_iq | gain | 4 | 78 | quadrature gain tt | 310 |
| lo_quadrature | gain | 4 | 78 | quadrature gain tt | 310 |

| configuration | CPU s | CPU min |
|---|---|---|
| quadrature | 3972 | 66.2 |
| mixer | 3756 | 62.6 |
| mismatch | 3150 | 52.5 |
| crossings | 1160 | 19.3 |
| schematic | 960 | 16.0 |
| macro | 356 | 5.9 |
| core_iq | 310 | 5.2 |
| lo_quadrature | 310 | 5.2 |
| core | 124 | 2.1 |
| bias | 124 | 2.1 |
| if_buffer | 124 | 2.1 |
| lo_buffer | 124 | 2.1 |
| sum | 14470 | 241.2 |

## What dominates

The quadrature configuration takes the most, then the mixer's and the mismatch run. Six benches take 55% of the sum: the mismatch invariants over 20 seeds (2478 s), the mixer's model bench with its planted fault (1516 s), the quadrature iip3 (1232 s), the schematic configuration's iip3 over seven corners (960 s), the quadrature startup (891 s) and the quadrature invariants (882 s). The longest single runs are the quadrature iip3 at tt (308 s), its startup (223 s) and its invariants (220 s), and a lane can finish no sooner than its longest run.

The sum of 14470 CPU seconds is 4.0 CPU hours, against the plan's budget of 3.5 CPU hours for the signoff target, and 30.1 minutes on 8 fully used cores, so no plan of lanes brings the signoff target under 30 minutes with these benches, even before the steps that were not timed. The budget is not met.

The shorter feedthrough benches save 349 s in each of mixer and macro and 1150 s in the quadrature configuration. The P1dB rows now read the compression point of the invariants bench, which removed the p1db benches, 718 s of the mixer's configuration and 1802 s of the quadrature's.

## What was not timed

- The DRC, LVS and extraction of signoff/core.toml, and its two planted faults, one of which rebuilds the layout with `make layout` and runs `make rules`.
- The copying of the project for each planted fault, and the `make model` of locm_replica_on_vss.
- The steps of `make test` before the signoff target: `make tables`, the pytest run, `make layout` and `make rules`.
- Any corner but tt for the benches other than the crossings iip3.
- Any run of signoff/schematic.toml.
- The mismatch benches at their own corners, ss_hot and ff_cold.

## What the configurations run now

No configuration runs a p1db bench, since the P1dB rows read the invariants bench's compression point. The plan asks that point to lie within 0.05 dB of the old p1db bench at the four corners. The table compares the P1dB rows of the clean-clone run of commit 99a31d7 with the p1db benches of commit 2bff54a, run with `signoff sim` on a copy of commit 99a31d7 under that commit's configurations and limits.

| corner | mixer, invariants | mixer, p1db bench | quadrature, invariants | quadrature, p1db bench |
|---|---|---|---|---|
| tt | −10.869 dBm | −10.875 dBm | −12.347 dBm | −12.487 dBm |
| ss_cold | −10.393 dBm | −10.430 dBm | −12.136 dBm | −12.316 dBm |
| ss_hot | −11.389 dBm | −11.393 dBm | −12.618 dBm | −12.698 dBm |
| ff_cold | −10.041 dBm | −10.078 dBm | −11.756 dBm | −11.854 dBm |

The mixer's points agree within 0.04 dB. The quadrature's invariants bench puts the point 0.08 to 0.18 dB later than its p1db bench did, so it misses the plan's 0.05 dB, and the cause was not separated. The quadrature's P1dB row keeps at least 1.38 dB of margin on either bench.

The invariants benches now step their bursts from −14 dBm up to each corner's compression point, which the runs above predate, so their rows in the table are low. In the clean-clone run of commit b278c39 the quadrature invariants bench took 25 to 46 minutes a corner, and the 20 seeds of the mismatch configuration's invariants most of its 40 minutes.

## The clean-clone run on commit 99a31d7

Every configuration runs with a truncation-error tolerance of 20, which made the timed benches at tt about 25 to 33% faster without moving their figures (doc/failures.md). The clean-clone run of `bash .ci/run` on commit 99a31d7, with an empty HOME on 8 cores, took 86 min (5159 s) and passed. The table gives each configuration's wall time in its lane.

| configuration | wall time |
|---|---|
| mismatch | 2690 s |
| mixer | 2583 s |
| quadrature | 2501 s |
| crossings | 1026 s |
| schematic | 365 s |
| core_iq | 140 s |
| lo_quadrature | 131 s |
| macro | 109 s |
| core | 74 s |
| if_buffer | 52 s |
| bias | 50 s |
| lo_buffer | 48 s |

The clean-clone run of commit 0d41033 took 55 min 27 s, with 1892 s for the quadrature configuration, 1673 s for the mismatch run and 1611 s for the mixer's. The three long configurations took 32 to 61% longer in this run, although it no longer runs the p1db benches and its invariants benches ran no more bursts at the slow corners. The cause was not separated.

The aim of 30 minutes is not met. The quadrature, mismatch and mixer runs alone take longer than 30 minutes in two lanes, and their stepped invariants benches take most of their time.
