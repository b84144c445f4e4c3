tdlib::emit csinv_n csinv {starve n guard both}
