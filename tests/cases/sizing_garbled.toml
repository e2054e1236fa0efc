# ======================================================================
# sizing_garbled.toml   sizes that are not valid TOML
# ======================================================================

[pulldown]
model = "nfet_01v8
w     = 1.0
l     = 0.18
