tdlib::emit csinv_narrow csinv {wn 0.2}
