tdlib::emit saff_fall_min saff {draw rows input pfet wn_in 0.42 wn_latch 0.42 wp_latch 0.42 wp_charge 0.42 wn_inv 0.42 wp_inv 0.42 wn_drive 0.42 wp_drive 0.42}
