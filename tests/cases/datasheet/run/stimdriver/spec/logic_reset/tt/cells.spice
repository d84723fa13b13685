* The cells of bench logic_reset
