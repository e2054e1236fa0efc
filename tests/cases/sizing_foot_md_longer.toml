# ======================================================================
# sizing_foot_md_longer.toml   MD longer than MXU, MXU in one finger
# ======================================================================

# Mix 0 of the layout sweep. MXU in one finger and MD longer than MXU
# left the WWL pad 250 nm clear of the gate bar, so that LVS found the
# foot's gates off WWL.

[pulldown]            # MNL MNR
model = "nfet_01v8"
w     = 1.105
l     = 0.19

[pullup]              # MUL MUR
model = "pfet_01v8"
w     = 1.725
l     = 0.185

[cutoff]              # MPL1 MPL2 MPR1 MPR2
model = "pfet_01v8"
w     = 2.955
l     = 0.435

[access]              # MAL MAR
model = "nfet_01v8"
w     = 2.835
l     = 0.39

[read1]               # MR1
model = "nfet_01v8"
w     = 4.455
l     = 0.28

[read2]               # MR2
model = "nfet_01v8"
w     = 0.9
l     = 0.46

[foot_down]           # MD
model = "nfet_01v8"
w     = 0.71
l     = 0.395

[foot_up]             # MXU
model = "pfet_01v8"
w     = 4.85
l     = 0.15
