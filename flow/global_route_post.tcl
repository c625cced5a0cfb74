# Detailed routing can not place a diode of its own (it reuses these access points), so nets
# at half of their antenna ratio or more get one here.
repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) -ratio_margin 50
check_placement -verbose
