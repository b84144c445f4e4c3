tdlib::emit vdcell_offset vdcell {kind offset stages 3}
