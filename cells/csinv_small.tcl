tdlib::emit csinv_small csinv {wn 0.45 ln 0.85 wp 0.51 lp 0.98 starve n guard both}
