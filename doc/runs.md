# Run records

These are the CPU costs that the CI budget is planned from. A core-second is one second of CPU time, user plus system, of a command and all of its child processes, as `/usr/bin/time -f "%e %U %S"` reports it. Each figure is the median of three runs on one machine of this workplace (AMD EPYC, 8 cores seen by the session), made on 2026-12-24 while nothing else of the project's was running.

| Run | Command | Wall | Core-seconds |
|---|---|---|---|
| Sign-off of the ladder: lock, DRC (KLayout and Magic), LVS, extraction, rebuilt views, the spacing fault | `make layout netlists`, then `/usr/bin/time signoff run signoff/vga6.toml` | 10.9 s | 15.0 |
| One ngspice process that only loads the kit's models (`.lib` of `libs.tech/combined/sky130.lib.spice`, section tt, one resistor, no analysis) | `/usr/bin/time ngspice -b benches/model_load.sp`, run in a folder that holds its `models.spice` and a `.spiceinit` with `set num_threads=1` | 5.2 s | 5.2 |

The sign-off run simulated nothing, because no bench exists yet, so its cost is the layout checks and the one fault. A bench run at one point will cost its simulation on top of the 5.2 core-seconds of model loading, which matches the 5 to 6 s that the CI plan assumes for every ngspice process.
