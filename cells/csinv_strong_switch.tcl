tdlib::emit csinv_strong_switch csinv {wn 20 ln 0.15 wp 20 lp 0.15 wn_starve 0.42 ln_starve 5 wp_starve 0.42 lp_starve 5 starve both guard both}
