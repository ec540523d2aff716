# Supply rejection rows of the datasheet tests. Their values and the curves in run/spec/psrr
# are made up, and ss_cold prints nothing, so its printed figures are missing.

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr_10k_db"
min = 40
unit = "dB"
about = "rejection of VDDA at VOUT at 10 kHz; transistors"

[[spec]]
name = "psrr_10meg"
figure = "psrr.psrr_10meg_db"
min = 20
unit = "dB"
about = "rejection of VDDA at VOUT at 10 MHz; transistors"
