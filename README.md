# Urbane stimulator channel

Urbane is one channel of a vestibular implant's stimulator on SKY130 5 V
devices, together with the Python tool that sizes it. The channel delivers a
biphasic, charge-balanced current pulse: a cathodic phase of 5 clocks at four
times the anodic amplitude, then an anodic phase of 20 clocks. A PMOS current
DAC sources the stimulation current straight into node SRC, and NMOS switches
steer it between the electrodes and an on-chip 10 kOhm dummy load, so every
change of the current path is make-before-break. A subthreshold gm-C low-pass
filter between the motion sensor and the channel's input follows in a later
release.

The anodic current is set by three codes and two references.

    I_AN = M_T * I_T + M_G * (I_IN - M_O * I_O)        I_CA = 4 * I_AN

With I_T = 2 uA, I_O = 20 nA and I_IN up to 2 uA, the anodic full scale is
44 uA and the cathodic 176 uA. The design, its ports and its budgets are in
the architecture document; the project's own datasheets are in doc/.

## 1 Contents

The repository holds sources only. Everything under build/ is made from them.

| Path                  | Contents                                                               |
|-----------------------|------------------------------------------------------------------------|
| designs/channel.toml  | Committed sizing: every device group with W, L and count               |
| src/urbane/           | Python package: sizing reader, placement, netlists, ngspice runs       |
| src/urbane/templates/ | Jinja2 templates of the channel and unit-array netlists                |
| layout/               | Magic Tcl generators of the layout                                     |
| benches/              | ngspice bench decks of the specification's figures, pulse run settings |
| signoff/              | Sign-off configuration, locked limits and the open-items list          |
| tests/                | pytest tests, stand-in circuits (cases) and planted faults             |
| doc/                  | Design review table and datasheets                                     |

## 2 Tools

The project needs `signoff`, the sign-off command of this machine, which
judges DRC, LVS, extraction and every specification row over corners and
mismatch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which CI
prints. It also needs ngspice, Magic, netgen and KLayout on PATH, the SKY130A
process kit under PDK_ROOT (default /opt/pdk), Python 3.11 and make.

## 3 Set-up

The main job builds every netlist and layout from source, then runs the whole
sign-off.

    make signoff

The tests build the netlists and run pytest, including the short ngspice
tests.

    make test

Both create a Python environment in build/venv on first use and install the
package with its test extras there. .ci/run installs what is missing, runs
both and prints signoff/pending.

## 4 Make targets

The targets are listed in the following table.

| Target       | Result                                                             |
|--------------|--------------------------------------------------------------------|
| make place   | build/place/dac_array.map, the common-centroid unit map            |
| make netlist | build/netlist/channel.spice and dac_array.spice from the sizing    |
| make stimuli | build/stimuli/, one PWL file a pulse run of benches/pulse.toml     |
| make layout  | build/gds/channel.gds and every block's GDS from the Magic generators |
| make guard_ring | the KLayout guard-ring check of layout/guard_ring.py on build/gds/channel.gds |
| make grid_layout | the channel drawn at the sizing grid's smallest and largest unit, DRC and LVS of signoff/grid.toml |
| make signoff | netlist, stimuli and layout, then signoff run signoff/channel.toml |
| make mc500   | 500 mismatch samples of the dnl bench on the extracted channel, doc/mc500.md |
| make crossings | the shortest benches at the corner crossings on the extracted channel, doc/crossings.md |
| make size    | one seeded Optuna search of 40 trials on the floorplan model's area, designs/channel_best.toml, then urbane remeasure |
| make size_front | the pymoo front of area against phase ratio, NSGA-II of 8 by 4 generations |
| make size_ci | the smoke search of CI, two trials from the committed sizing, every stage once |
| make test    | pytest, including the short ngspice tests                          |
