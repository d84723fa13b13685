* The cells of bench flow
