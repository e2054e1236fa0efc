# ======================================================================
# sizing_wide.toml   every width 2 um, seed lengths
# ======================================================================

[pulldown]
model = "nfet_01v8"
w     = 2.0
l     = 0.18

[pullup]
model = "pfet_01v8"
w     = 2.0
l     = 0.18

[cutoff]
model = "pfet_01v8"
w     = 2.0
l     = 0.15

[access]
model = "nfet_01v8"
w     = 2.0
l     = 0.15

[read1]
model = "nfet_01v8"
w     = 2.0
l     = 0.15

[read2]
model = "nfet_01v8"
w     = 2.0
l     = 0.15

[foot_down]
model = "nfet_01v8"
w     = 2.0
l     = 0.15

[foot_up]
model = "pfet_01v8"
w     = 2.0
l     = 0.15
