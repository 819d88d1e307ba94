# nimble_tiles: the kit's own tapcell step (its cells are self-tapped: cut_rows only), with no halo: the kit
# rows (and their Metal1 followpins) run up to our macros, whose rails then abut the followpins' ends. Our
# stscl_tap cells are the tiler's (build/tiles/placement.tcl).
cut_rows -halo_width_x 0 -halo_width_y 0
