# garbled.toml    made-up fit_drawn.toml, not TOML

[device
model = sg13_lv_nmos
