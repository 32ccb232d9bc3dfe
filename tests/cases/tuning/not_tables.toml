# a tuning file whose resonator is a number, not an array of tables
resonator = 3
