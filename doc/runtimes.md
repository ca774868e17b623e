# Run times

Times were measured on the development machine (8 cores, one ngspice thread a run) with `/usr/bin/time -f %e` around each command, from a clean `build/`. CI must stay under 50 minutes on 2 cores.

| Step | Command | ngspice runs | Seconds |
|---|---|---|---|
| Build the primitives | `make` | 0 | 0.35 |
| Test suite (46 cases) | `make test` | 0 | 0.45 |
| Primitives sign-off | `signoff run signoff/prims.toml` | 3 (`mirror` at tt, ss, ff) | 4.65 |
| Reference sign-off | `signoff run signoff/vref.toml` | 0 (not built) | 0.67 |
| Converter sign-off | `signoff run signoff/adc.toml` | 0 (not built) | 0.59 |

Of the primitives run, DRC took 3.7 s for both cells, and LVS, extraction and the three `mirror` runs about 1 to 2 s each, as `report.json` gives them.

## Generation

Times from `::tcl::clock::milliseconds` around each call in one Magic session, leaves included.

| Cell | Call | Milliseconds |
|---|---|---|
| `bias_n` | `aegra::mirror -dev nfet_01v8 -w 4 -l 2 -ratio {1 4} -dummies 1` | 8 |
| `bias_p` | `aegra::mirror -dev pfet_01v8 -w 2 -l 4 -ratio {1 2 2} -dummies 1` | 5 |
