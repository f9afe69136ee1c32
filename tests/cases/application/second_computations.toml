# Figures of the signoff run of commit c1e9914 (SIGNOFF PASS, signoff 1.6c), recorded for tests/test_application.py.
# The extracted margins are the lstb bench's at ss_m40 and 200 uA on the run's netlists/sib_ldo.spice with C_ext on
# VDD_1V2: 10 pF from `python -m sibrailsizer application --run <run> --workers 4` (capacitance/sib_ldo_ss_m40_200u/
# grid_05), 20 pF from application._lstb on the same netlist. The edges are that command's 10 ns edges of sib_ldo at
# ss_125, on the extracted netlist (edges/sib_ldo/ss_125_10n) and on the sessions' schematic with the parasitic
# estimate (checks/schematic/step). The schematic hash is the run's report.json entry for cells/sib_ldo.spice.

[capacitance.extracted_deg]
10p = 63.90356
20p = 71.52188

[edges]
extracted_undershoot_mv = 110.5146
extracted_overshoot_mv = 75.9886
schematic_undershoot_mv = 109.3437
schematic_overshoot_mv = 75.2882

[run]
schematic_sha256 = "efdf9be7f9b1b290b98d9ae6c9391982684f01815f7bf0aae972c9432d42b7bd"
