kind = "cells"
kit = "nokit"

[[corner]]
name = "typ_1p20V_25C"
vdd = 1.2
temp = 25
