# ======================================================================
# sizing_min.toml   every device at the smallest legal size
# ======================================================================

[pulldown]
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[pullup]
model = "pfet_01v8"
w     = 0.42
l     = 0.15

[cutoff]
model = "pfet_01v8"
w     = 0.42
l     = 0.15

[access]
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[read1]
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[read2]
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[foot_down]
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[foot_up]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
