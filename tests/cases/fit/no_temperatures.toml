# limits whose rows give no temperature
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "insertion_loss_tx"
figure = "sparam.il_tx_db"
max    = 3.0
