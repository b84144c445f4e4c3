tdlib::emit vdcell vdcell {}
