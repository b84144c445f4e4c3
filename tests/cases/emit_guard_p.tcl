tdlib::emit guard_p guard {type p}
