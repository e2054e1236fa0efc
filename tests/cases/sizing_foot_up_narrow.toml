# ======================================================================
# sizing_foot_up_narrow.toml   MXU in a single finger
# ======================================================================

# Seed sizes except the width of MXU. With MXU in one finger, the WWL
# pad sat right of the gate bar, 5 nm away, and the pair failed poly.2.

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
w     = 3.0
l     = 0.15

[foot_up]             # MXU
model = "pfet_01v8"
w     = 0.42
l     = 0.15
