tdlib::emit mirror_cascode mirror {ratio 4 cascode self}
