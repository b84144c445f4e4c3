tdlib::emit mirror mirror {}
