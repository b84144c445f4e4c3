tdlib::emit mirror mirror {ratio 3 cascode self w 1 l 0.5}
