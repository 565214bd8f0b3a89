proc draw_input_network {{pins 1}} {}
