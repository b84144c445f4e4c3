tdlib::emit vtc_pair vtc_pair {}
