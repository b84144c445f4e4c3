tdlib::emit saff saff {}
