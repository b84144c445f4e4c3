tdlib::emit mirror_min mirror {ratio 1 w 0.42 l 0.15}
