tdlib::emit csinv_both csinv {starve both guard both}
