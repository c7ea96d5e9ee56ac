[design]
cell = "lcosc_core"
kit = "sky130"
mode = "upper
