# zantrim

zantrim sizes, draws and signs off the fully differential OTA at the core of a lock-in impedance front
end. The amplifier is a two-stage Miller OTA with a PMOS input pair, NMOS loads mirrored from a
resistive common-mode sense and error amplifier, and a 5-bit current trim DAC on the first-stage
nodes. The tool is a Tcl package (`lib/zantrim`, command `bin/zantrim`) that writes the xschem
schematic, the netlist and the ngspice benches from a sizes file, and Magic Tcl draws the layout from
the same sizes. SKY130 is built first; IHP SG13G2 follows.

## Set-up and run

On a fresh machine of the `chip` kind, from the repository root:

    make          # views, netlist, benches and layout for the default kit (sky130)
    make test     # the tcltest suite, then signoff run on every configuration

`make KIT=sky130` names the kit explicitly. `make views-commit` copies the views just written over
the committed ones in `designs/KIT/`.

Outside CI, `make -j6 crossings` runs every bench at the corner crossings on the extracted netlist
(`doc/crossings-sky130.md`), `make points` prints the single-device operating points behind the
first sizes (`doc/sizing-notes.md`), and `bin/zantrim check cm-step|noise --kit sky130 [--corner C]
[--runs FOLDER]` repeats the two second-opinion checks that the test suite also runs
(`doc/checks.md`). `make layout-commit` copies the row and pin table of the layout just drawn over
`designs/sky130/ota.floorplan.md`.

## Tables

`make tables` builds the gm/ID tables of both kits (`bin/zantrim tables --kit KIT`, described in
`doc/tables.md`), and `make` builds them first. `make bench-tables JOBS=6` builds all 30 corners
from scratch under `/usr/bin/time -v`. Its last run took 301.6 s of CPU (282.8 s user, 18.8 s
system) and 1:55 of wall time, with at most 5 ngspice runs at a time because each kit has five, and
its largest process (one SKY130 run) used 326 MB.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the tool and its tests |
| xschem | the netlist of the written schematic |
| ngspice | benches |
| Magic | the SKY130 layout |
| `signoff` | sign-off: DRC, LVS, extraction and the specification over corners |
| the SKY130 PDK under `$PDK_ROOT` | models, symbols, device generators, rule decks |

`signoff` is a tool the project needs and does not contain. Only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

## Repository

| path | contents |
|---|---|
| bin/zantrim, lib/zantrim/ | the tool |
| kits/ | kit descriptions |
| templates/ | bench templates |
| layout/sky130/ | Magic layout generator |
| designs/KIT/ | sizes and the committed generated views |
| signoff/ | configurations, locked limits, pending list |
| tests/ | tcltest suite, own cases, faults |
| doc/ | design notes and the design review table |
