tdlib::emit vdcell_max vdcell {bits 5 base 16 ballast 23 wn 6 wp 12 ln 0.5 lp 0.5 ln_unit 1 lp_unit 1 wn_drive 4 wp_drive 8 stages 3}
