# sibrailsizer

sib_ldo is a 1.2 V low-dropout regulator on sky130A, fed from 1.8 V. A resistor ladder of nine units sets the reference at 6/9 of the supply, an NMOS pair with a PMOS mirror compares it with the feedback input LPI, and a PMOS pass device drives the output. C_c with R_z compensates the loop, C_out and the bleeder R_b load the output, and C_ref filters the reference. sibrailsizer is the Python package that holds the design as typed data and writes its netlist, GDS and LEF.

| Port | Direction | Description |
|---|---|---|
| VDD_1V8 | supply | 1.8 V input supply, sources and wells of every PMOS |
| VDD_1V2 | output | Regulated output |
| LPI | input | Feedback input, tied to VDD_1V2 for 1.2 V out |
| VSS | ground | Ground, substrate and every p-tap |

## Setting up

    make          # installs the package into .venv and builds every view into build/
    make test     # installs and runs pytest

`make views` copies the built netlist and LEF over the committed ones in cells/ and lef/. Commit them after any change to the design or the generator, because signoff compares the committed views with a fresh build.

The package needs numpy, scipy, jinja2 and klayout, all from PyPI. scipy is not part of the machine's Python, so `make` installs it into .venv, which otherwise reuses the installed packages. Every named package is served, so none is replaced.

The flow also needs these tools on PATH: ngspice 45, Magic and Netgen (used by signoff), and `signoff`, the sign-off command of the machine. The kit is sky130A under `$PDK_ROOT`.

## Sign-off

    signoff run signoff/sib_ldo.toml

signoff judges DRC, LVS, extraction, the LEF abstract, the rebuilt views and every row of the specification on the extracted netlist at all seven corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of unmet figures and unbuilt parts. CI (`.ci/run`) runs the tests, builds the views, runs signoff whole and prints that list.

## Design and layout

designs/start.toml is the start design, point C of the plan's starting-point table. C_out, a 68 um square in the plan, is drawn as nine equal MIM units of 22.57 um, whose total is within 0.1% of the square.

The layout has three bands. The MIM capacitors (C_out, C_c, C_ref) fill the bottom, R_b lies along the band above them, and a channel of met3 tracks, one for each net, runs across the block. The res_high_po array (ladder, tail and R_z, with a dummy stripe at each end), the pair in its p-tap guard ring, and the mirror with the pass device in one n-well sit on top. Devices reach the tracks with met2 columns from above, and the capacitors with met4 columns from below. The ports are labelled on their met3 tracks.

Every resistor value comes from the kit's formula in sibrailsizer/kit.py (head, effective width and length, the corner's sheet resistance and the body's temperature coefficient), read from the kit's own parameter files. At tt and 27 C the ladder unit is 42.5 kOhm, the tail 28.3 kOhm and R_b 109.1 kOhm.

## Results

From `signoff run signoff/sib_ldo.toml` on the start design, extracted with RC parasitics, at all seven corners:

| Row | Limit | Worst | Where |
|---|---|---|---|
| vout | 1.17 V to 1.23 V | 1.2037 V (all 14 from 1.2000 to 1.2037 V) | ff_125, 0 uA |
| vout_mc | 3 sigma of 40 samples within 1.17 V to 1.23 V | 1.2108 V (least 1.1926 V) | tt_27, 0 uA |
| quiescent_current | at most 40 uA | 35.06 uA (least 27.32 uA) | ff_m40, 0 uA |
| area (stretch) | under 20000 um2 | 17498 um2 | |

DRC, LVS, extraction, the LEF and the rebuilt views pass in the same run. The other rows have no bench yet and stand in signoff/pending.
