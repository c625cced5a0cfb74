# Detailed routing can not place a diode of its own (it reuses these access points), so nets
# at half of their antenna ratio or more get one here. Diodes alone left fewer nets for the
# repair after detailed routing than diodes and jumpers.
repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) -ratio_margin 50 -diode_only
check_placement -verbose
