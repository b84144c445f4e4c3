tdlib::emit csinv_p csinv {starve p guard both}
