tdlib::emit csinv_lp_long csinv {wn 4.67 ln 0.35 wp 4.45 lp 0.94 starve p guard both}
