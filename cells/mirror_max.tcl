tdlib::emit mirror_max mirror {type pfet ratio 8 w 20 l 5}
