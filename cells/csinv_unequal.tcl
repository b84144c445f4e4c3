tdlib::emit csinv_unequal csinv {wn 3.56 ln 0.2 wp 3.81 lp 0.67 wn_starve 2.55 ln_starve 0.77 wp_starve 2.1 lp_starve 0.79 starve both guard both}
