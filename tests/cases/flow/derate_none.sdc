create_clock -name clk_word -period 8.0000 [get_ports {clk_word}]
