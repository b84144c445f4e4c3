tdlib::emit vdcell_min vdcell {bits 1 base 1 ballast 1 wn 0.42 wp 0.42 wn_unit 0.42 ln_unit 0.15 wp_unit 0.42 lp_unit 0.15 wn_buf 0.42 wp_buf 0.42 wn_drive 0.42 wp_drive 0.42}
