# ======================================================================
# sizing_mixed_lengths.toml   pull-down shorter than the pull-up
# ======================================================================

# Seed sizes except the pull-down length. Unequal gate lengths on one
# gate column once left a poly.2 error in the generated cell.

[pulldown]            # MNL MNR
model = "nfet_01v8"
w     = 1.0
l     = 0.15

[pullup]              # MUL MUR
model = "pfet_01v8"
w     = 1.0
l     = 0.18

[cutoff]              # MPL1 MPL2 MPR1 MPR2
model = "pfet_01v8"
w     = 1.0
l     = 0.15

[access]              # MAL MAR
model = "nfet_01v8"
w     = 0.84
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
w     = 2.0
l     = 0.15

[foot_up]             # MXU
model = "pfet_01v8"
w     = 4.0
l     = 0.15
