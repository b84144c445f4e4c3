tdlib::emit csinv_min csinv {wn 0.42 ln 0.15 wp 0.42 lp 0.15 wn_starve 0.42 ln_starve 0.15 wp_starve 0.42 lp_starve 0.15 starve both guard both}
