tdlib::emit csinv_max csinv {wn 20 ln 5 wp 20 lp 5 wn_starve 20 ln_starve 5 wp_starve 20 lp_starve 5 starve both guard both}
