tdlib::emit mirror_pfet_cascode mirror {type pfet ratio 1 cascode self w 1 l 0.5}
