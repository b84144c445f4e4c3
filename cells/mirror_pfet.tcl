tdlib::emit mirror_pfet mirror {type pfet}
