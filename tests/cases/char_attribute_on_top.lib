/* char_attribute_on_top: a lone attribute stands where the library group belongs */
time_unit : "1ns";
