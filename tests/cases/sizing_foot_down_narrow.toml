# ======================================================================
# sizing_foot_down_narrow.toml   MD at the narrowest width
# ======================================================================

# Seed sizes except the width of MD. The implant of a 0.42 um MD met
# the bitcells' n-row implant in a 315 nm neck, and the pair failed
# nsdm.2.

[pulldown]            # MNL MNR
model = "nfet_01v8"
w     = 1.0
l     = 0.18

[pullup]              # MUL MUR
model = "pfet_01v8"
w     = 0.84
l     = 0.18

[cutoff]              # MPL1 MPL2 MPR1 MPR2
model = "pfet_01v8"
w     = 0.84
l     = 0.15

[access]              # MAL MAR
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[read1]               # MR1
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[read2]               # MR2
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[foot_down]           # MD
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[foot_up]             # MXU
model = "pfet_01v8"
w     = 7.0
l     = 0.15
