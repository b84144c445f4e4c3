tdlib::emit vdcell_odd vdcell {stages 3}
