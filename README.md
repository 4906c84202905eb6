# zantrim

zantrim sizes, draws and signs off the fully differential OTA at the core of a lock-in impedance front
end. The amplifier is a two-stage Miller OTA with a PMOS input pair, NMOS loads mirrored from a
resistive common-mode sense and error amplifier, and a 5-bit current trim DAC on the first-stage
nodes. The tool is a Tcl package (`lib/zantrim`, command `bin/zantrim`) that writes the xschem
schematic, the netlist and the ngspice benches from a sizes file, and Magic Tcl draws the layout from
the same sizes. SKY130 is built first; IHP SG13G2 follows.

## Set-up and run

On a machine with the tools listed under Tools on `PATH`, and both kits, SKY130 (`sky130A`) and
IHP SG13G2 (`ihp-sg13g2`), under `$PDK_ROOT`, from the repository root:

    make          # tables of both kits, then sizes, views, benches, layout and trim controller
                  # of the default kit (sky130)
    make test     # the tcltest suite, then signoff run on every configuration

On a clean clone most of the time of `make` goes into the gm/ID tables of both kits and into the
sizer, which draws each of its candidates with Magic; `make -j2` builds the two kits' tables side
by side. `/usr/bin/time -v make -j2` on a clean clone at f271dfa took 8 min 16 s of wall time and
973 s of CPU (874 s user, 98 s system) on an 8-core machine, with two test runs alongside, and its
largest process used 749 MB. `make KIT=sky130` names the kit explicitly. `make views-commit`
copies the views just written over the committed ones in `designs/KIT/`.

Outside CI, `make -j7 crossings` runs every bench at the corner crossings on the extracted netlist
(`doc/crossings-sky130.md`), `make points` prints the single-device operating points behind the
first sizes (`doc/sizing-notes.md`), and `bin/zantrim check cm-step|noise --kit sky130 [--corner C]
[--runs FOLDER]` repeats the two second-opinion checks that the test suite also runs
(`doc/checks.md`). `make layout-commit` copies the row and pin table of the layout just drawn over
`designs/sky130/ota.floorplan.md`. `make predict` compares the sizer's gain, UGF, noise and phase
margin in `build/KIT/predicted.csv` with ngspice on the schematic netlist at every corner of the
specification and every crossing, beside a square-law estimate of the same sizes, and prints each
miss as a pending row.

The sizes come from the sizer. `make` runs `bin/zantrim size --kit sky130`, which reads the tables
and the locked specification, draws its candidates with the layout generator until one fits the
area row, and writes `build/sky130/ota.sizes.tcl` and `build/sky130/predicted.csv`. The committed
`designs/sky130/ota.sizes.tcl` must equal that file (a `[[rebuilt]]` entry of the sign-off holds
it), so after a change to the sizer `cp build/sky130/ota.sizes.tcl designs/sky130/` and
`make views-commit layout-commit` bring the views along. `make bench-size` prints the CPU time of
the sizer for each kit beside one ngspice run of the ac bench. The method and the last figures are
in `doc/sizer.md`.

The benches (`templates/`, written to `designs/KIT/bench/`) measure the rows of the
specification. The TIA bench closes the OTA into the front end's transimpedance amplifier and reads
an electrode model by I/Q demodulation after a calibration against a standard resistor
(`doc/tia.md`); one run of it at one corner on the extracted netlist takes about 2 minutes of CPU.

## Commands

`bin/zantrim COMMAND --help` prints what a command does, its options and an example;
`bin/zantrim --help` lists the commands. The make target that runs a command, where there is one,
is in parentheses.

| command | purpose |
|---|---|
| `bin/zantrim tables --kit KIT` | the gm/ID tables of a kit from ngspice runs (`make tables`) |
| `bin/zantrim size --kit KIT` | sizes and predicted figures from the tables and the locked specification (`make sizes`) |
| `bin/zantrim write --kit KIT` | schematic, symbol, netlist and benches of the OTA from a sizes file (`make views`; SKY130 only so far) |
| `bin/zantrim predict --kit KIT` | the sizer's gain, UGF, noise and phase margin against ngspice on the schematic netlist (`make predict`) |
| `bin/zantrim check cm-step --kit KIT` | second opinion on the common-mode phase margin: a step against the stb bench |
| `bin/zantrim check noise --kit KIT` | second opinion on the input noise: the pair and loads run alone against the noise bench |
| `bin/zantrim help [COMMAND]` | the list of commands, or what one command does, its options and an example |

## Tables

`make tables` builds the gm/ID tables of both kits (`bin/zantrim tables --kit KIT`, described in
`doc/tables.md`), as many ngspice runs at a time as `nproc` gives (at most 8) unless `JOBS=n` says
otherwise, and `make` builds them first. `make bench-tables JOBS=3` builds the tables of both kits
from scratch, the 15 corners of each kit (`kits/*.tcl`), under `/usr/bin/time -v`.
Its last run took 453.9 s of CPU (421.9 s user, 31.9 s system) and 3:51 of wall time, on a machine
that other jobs kept busy, and its largest process used 385 MB. The run before the AC analysis for
Cgg and the VDS values at 0.125 and 0.175 V (`make bench-tables JOBS=6`) took 301.6 s of CPU.

Outside CI, `make midpoints` compares the lookup between stored VDS values with single-finger
sweeps at tt_027 of both kits and exits with 1 while any value is more than 5 % off
(`doc/tables.md`, Between stored VDS values). Its last run took 1 min 40 s.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the tool and its tests |
| xschem | the netlist of the written schematic |
| ngspice | benches |
| Icarus Verilog (iverilog, vvp) | the trim controller's unit tests |
| Verilator and g++, under ngspice's `vlnggen` | the trim controller for the trim bench (`make controller`) |
| Magic | the SKY130 layout |
| KLayout, Netgen | DRC and LVS under `signoff` |
| `signoff` | sign-off: DRC, LVS, extraction and the specification over corners |
| the SKY130 PDK (`sky130A`) under `$PDK_ROOT` | models, symbols, device generators, rule decks |
| the IHP SG13G2 PDK (`ihp-sg13g2`) under `$PDK_ROOT` | models for the SG13G2 tables and sizer |

`signoff` is a tool the project needs and does not contain. Only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

## Repository

| path | contents |
|---|---|
| bin/zantrim, lib/zantrim/ | the tool |
| rtl/ | the offset trim controller (`doc/controller.md`) |
| kits/ | kit descriptions |
| templates/ | bench templates |
| layout/sky130/ | Magic layout generator |
| designs/KIT/ | sizes and the committed generated views |
| signoff/ | configurations, locked limits, pending list |
| tests/ | tcltest suite, own cases, faults |
| doc/ | design notes and the design review table |
