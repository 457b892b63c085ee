# gm/ID tables

The gm/ID tables are the first step of the sizing tool. Each table holds the operating point of one 5 V transistor of the kit, nfet_g5v0d10v5 or pfet_g5v0d10v5, at one process and one temperature, over a grid of lengths, finger widths and bias voltages. Every later step, from solving the PTAT loop to predicting the output at a corner, reads its currents, conductances and capacitances from these tables instead of from a square law, so weak, moderate and strong inversion share one set of equations.

## What a table holds

A table comes from one batch run of ngspice. The deck loads the kit's models with `.lib` from the section of `libs.tech/combined/sky130.lib.spice` for the process, as the sign-off benches do, and places one device for every length and width of the grid. It then sweeps VGS at each VDS and VSB, and saves the operating-point quantities of the model instance inside the kit's subcircuit. The kit chooses the model bin for each size, as it does in a circuit.

| Axis | Values |
|---|---|
| Drawn length L | 0.5, 1, 2, 4, 8, 12, 16 and 20 um |
| Finger width W | 0.42, 1, 2 and 4 um |
| VGS | 0 to 3.3 V in steps of 25 mV |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.8, 2.5, 3.3 and 3.8 V |
| VSB | 0 to 1.2 V in steps of 0.1 V |

The widths are those of the cells' fingers. A device of several units is one finger width times its unit count, so you scale the current by the count. VSB reaches 1.2 V because MN2 sits IP*RB above vss and the follower of the CTAT loop near 1 V. VDS reaches 3.8 V, the top of the rail, because the start-up's leakers and injectors see nearly the whole rail.

| Quantity | Unit | Meaning |
|---|---|---|
| id | A | drain current |
| gm, gds, gmb | S | transconductance, output conductance and body transconductance |
| cgg | F | total gate capacitance, overlap included |
| cgs, cgd | F | gate-source and gate-drain capacitance, overlap included |
| vth | V | threshold voltage at the bias point, body effect included |
| vdsat | V | saturation voltage |

For the pfet, every voltage and current is a magnitude referred to the source: VGS stands for VSG, VDS for VSD and VSB for VBS. You query both devices in the same way.

The model reports its capacitances without the overlap, and Cgs and Cgd as transcapacitances with a negative sign. The table adds the overlap capacitances that the model instance reports, so Cgg is what the gate presents to a circuit. Without the overlap, Cgg came out 7 to 9 % below an AC run of the same device at L = 4 um and W = 4 um.

The lookups also give four derived figures: gm_id (gm/ID), id_w (ID per um of finger width), gm_gds (intrinsic gain) and ft (gm / (2 pi Cgg)).

## Building the tables

`make tables` builds the eighteen tables that sizing and prediction read, tt, ss and ff at -40, 27 and 125 C, for both devices. The sizing needs all three temperatures of each process, because it checks the drift over temperature at every locked corner. `make check` and `make test` run it first, so CI builds these eighteen. `make tables-all` builds all thirty, at tt, ss, ff, sf and fs and at -40, 27 and 125 C.

The command behind both is `pacebias tables`:

| Option | Effect |
|---|---|
| none | the eighteen tables that sizing and prediction read |
| `--device`, `--process`, `--temp` | every table that matches; each may be given more than once, and an option that you leave out takes all its values |
| `--all` | all thirty tables |
| `--jobs N` | N workers; the default is the number of cores |
| `--out FOLDER` | where the tables go; the default is `build/tables` |
| `--force` | rebuild tables that are up to date |
| `--kit NAME` | the kit under `$PDK_ROOT`; the default is sky130A |

For example, `pacebias tables --process ss --temp 27` builds the ss tables of both devices at 27 C. The command refuses a temperature outside -40 to 125 C. Each worker runs ngspice with one thread in a run folder of its own, `build/tables/run/worker<N>`, which is removed once every table has been built. The command prints a line for each table as it finishes:

    tables: [3/18] pfet_g5v0d10v5_tt_27 built, worker 7, 23.2 s, 91 MB, elapsed 23.3 s

A table is stored as `build/tables/<device>_<process>_<temp>.npz`, for example `nfet_g5v0d10v5_tt_27.npz`. Besides the arrays it holds its settings: the sweep, the device, process and temperature, the path of the model library, the kit's version from its `nodeinfo.json`, and the ngspice version. A table whose stored settings equal the requested ones is not rebuilt, so `make tables` costs a second once the tables exist. Each table is written under a temporary name and then renamed, so a build that is interrupted leaves the previous table or none, never a damaged one.

## Querying a table

From Python, load a table by device, process and temperature, and ask for a bias point or for a target gm/ID:

```python
from pacebias import tables

table = tables.load("nfet_g5v0d10v5", "tt", 27)
point = table.point(l=4.0, w=4.0, vgs=0.8, vds=1.2, vsb=0.3)
print(point["id"], point["gm_id"])

sized = table.at_gm_id(15.0, l=4.0, w=4.0, vds=1.2, vsb=0.3)
print(sized["vgs"], sized["id_w"], sized["gm_gds"], sized["ft"])
```

`table.lookup(quantity, l, w, vgs, vds, vsb)` gives a single quantity, and `table.curve(quantity, l, w, vds, vsb)` gives a quantity along the whole VGS axis.

From the shell, `pacebias lookup` prints every quantity at a point:

    pacebias lookup nfet_g5v0d10v5 tt 27 --l 4 --w 4 --vds 1.2 --vsb 0.3 --gm-id 15

This gives VGS = 0.98923 V, ID/W = 1.3282e-07 A/um and gm/gds = 1210.1, among the rest.

### How the lookups interpolate

The lookups interpolate in VGS, VDS and VSB and take L and W only from the stored values. ID, gm, gds, gmb and Cgg are interpolated in their logarithm, because they are exponential in VGS and VSB below threshold. The other quantities are interpolated linearly.

A search by gm/ID runs along VGS at the given L, W, VDS and VSB. At the lowest currents the kit's gm/ID can rise and fall more than once, so a target may be met at several VGS. The search takes the highest of them, above which gm/ID stays below the target. For the nfet at L = 4 um, VDS = 1.2 V and 27 C, a target of 18 /V is met near 0.43 V, 0.69 V and 0.78 V, and the search gives the last.

### Errors

No lookup extrapolates or substitutes. Each of these ends with an error that names the limit or the table:

| Case | Message, for example |
|---|---|
| a bias outside the grid | `VSB = 1.201 V is above the table's limit of 1.2 V` |
| a length or width that is not stored | `L = 4.5 um is not stored (stored: 0.5, 1, 2, 4, 8, 12, 16, 20)` |
| a gm/ID above the curve's peak or below its end | `gm/ID = 40 /V is above the largest, 35.69 /V at VGS = 0 V` |
| a table that is not built | `no table nfet_g5v0d10v5_sf_27 in build/tables; build it with pacebias tables ...` |
| a file that is not a table, or is cut short | `...npz: not a readable table (...)` |
| a file under another table's name | `... holds nfet_g5v0d10v5_tt_27, not nfet_g5v0d10v5_ss_27` |

A lookup never falls back to another process or temperature. If sizing asks for a table that is missing, it stops and names it.

## Accuracy

The tests in `tests/test_tables.py` compare the tables with separate ngspice runs of a single device. The direct run takes ID from the drain source's current, gm, gds and gmb from finite differences of that current, and Cgg from the gate current of an AC run at 1 kHz. It sets gmin to 1e-18 S, because the default of 1 pS across the drain junction adds a picoampere that swamps the weak-inversion currents.

| Point, tt and 27 C | ID | gm | gds | gmb | Cgg |
|---|---|---|---|---|---|
| nfet, L 4, W 4, VGS 0.8, VDS 1.2, VSB 0.3 (stored) | +0.00 % | -0.02 % | +0.33 % | -0.10 % | +0.00 % |
| pfet, L 8, W 2, VGS 1.0, VDS 1.2, VSB 0.3 (stored) | -0.00 % | -0.02 % | +0.05 % | -0.06 % | +0.00 % |
| nfet, L 20, W 0.42, VGS 0.7125, VDS 0.4, VSB 0.85 (interpolated in all three) | -1.85 % | -1.48 % | +11.79 % | -1.47 % | -0.03 % |

These figures come from `.venv/bin/python -m pytest -s tests/test_tables.py -k direct`. The tests bound ID and gm at a stored point to 1 % and the other quantities to 2 %, and ID, gm, gmb and Cgg at the interpolated point to 3 %. gds is interpolated between VDS points up to 0.8 V apart, so the test prints it there without a bound. Read gds between grid points as an estimate.

In weak inversion, gm/ID equals 1/(n*UT). The test takes n from the slope of log ID in the table, 0.4 V below threshold at L = 1 um, and checks gm/ID against 1/(n*UT) with UT at the table's temperature. The same test run gave n = 2.23 to 2.24 for the nfet and 1.75 to 1.78 for the pfet over -40, 27 and 125 C. Because n holds over temperature, a table stored under the wrong temperature fails this test.

### The kit's sf and fs sections

The kit labels its sf section slow N and fast P, and fs fast N and slow P. For the 5 V devices the parameters do the reverse. At L = 4 um, W = 4 um, VGS = 1 V and VDS = 1.2 V and 27 C, the nfet's VTH is 0.802 V at tt and 0.751 V at sf, and the pfet's is 0.993 V at tt and 1.074 V at sf. The tables keep the kit's names, so `nfet_g5v0d10v5_sf_27` is the fast nfet. Choose crossed corners by what each section does, not by its label. The test `test_kit_sf_section_gives_fast_nfet_and_slow_pfet` fails if a later kit changes this.

## Speed

`make bench-tables` times the model load alone, one table alone, and the eighteen tables of `make tables` on all cores, into a scratch folder with every table rebuilt. The bound is the time of ngspice loading the models, because each table loads them once, so eighteen tables on eight workers cannot finish in less than three loads. These figures come from one run of `make bench-tables` on this machine's 8 cores.

| Figure | Value |
|---|---|
| ngspice loading the tt models, median of 3 runs | 6.33 s |
| One table alone (nfet_g5v0d10v5_tt_27) | 19.4 s |
| The eighteen tables of `make tables`, on 8 workers | 71.7 s |
| Bound for the eighteen tables on 8 workers | 19.0 s |
| Peak memory of one ngspice run, loading the models | 77 MB |
| Peak memory of the largest ngspice run of the eighteen | 97 MB |
| Peak memory of the eight concurrent runs, at most | 776 MB |
| Size of one stored table | 17.9 MB |

One table takes about three times the model load, because the sweep itself solves 19 019 bias points for each of 32 devices. The model load and the single table ran 18 to 26 % faster than in the bench run before VDS gained its point at 3.8 V, although each table now sweeps a tenth more points, so read the times as varying by that much from run to run on this machine. `pacebias tables --all` built all thirty tables on 8 workers in 109.8 s after that change, and the thirty take 537 MB in `build/tables`.

## Figures

`make figures` draws gm/ID against ID/W and against VGS at tt for L = 0.5, 2, 8 and 20 um, at W = 4 um and |VDS| = 1.2 V, at the three temperatures. It writes the PNG files in `doc/figures/` from the tables in `build/tables`, and each file names its generator in its metadata. It needs matplotlib, which the target installs into the virtual environment.

![gm/ID against ID/W of the nfet](figures/nfet_g5v0d10v5_gmid_idw.png)

![gm/ID against VGS of the nfet](figures/nfet_g5v0d10v5_gmid_vgs.png)

![gm/ID against ID/W of the pfet](figures/pfet_g5v0d10v5_gmid_idw.png)

![gm/ID against VSG of the pfet](figures/pfet_g5v0d10v5_gmid_vgs.png)

The nfet flattens near 17 /V at 27 C over several decades of current below threshold, which is n near 2.2. At lengths of 4 um and more its gm/ID rises again below about 0.1 nA/um. The pfet at L = 2 um reaches a higher gm/ID in weak inversion than the other lengths, by about 15 % at 27 C.
