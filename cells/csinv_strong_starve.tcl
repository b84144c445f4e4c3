tdlib::emit csinv_strong_starve csinv {wn 0.42 ln 5 wp 0.42 lp 5 wn_starve 20 ln_starve 0.15 wp_starve 20 lp_starve 0.15 starve both guard both}
