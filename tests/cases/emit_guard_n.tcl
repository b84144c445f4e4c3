tdlib::emit guard_n guard {type n inner_width 3.0}
