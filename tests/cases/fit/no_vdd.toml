# limits with a corner that has no supply
[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[spec]]
name   = "insertion_loss_tx"
figure = "sparam.il_tx_db"
max    = 3.0
at     = {temp = [27]}
