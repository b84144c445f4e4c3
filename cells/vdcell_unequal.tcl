tdlib::emit vdcell_unequal vdcell {wn 1 wp 6 wn_unit 0.6 ln_unit 0.3 wp_unit 0.5 lp_unit 0.6 wn_buf 1 wp_buf 0.5 wn_drive 2 wp_drive 1}
