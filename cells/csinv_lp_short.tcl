tdlib::emit csinv_lp_short csinv {wn 1.55 ln 0.5 wp 1.08 lp 0.39 wp_starve 1.42 lp_starve 0.58 starve p guard both}
