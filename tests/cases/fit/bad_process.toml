# limits with a process corner that the kit does not have
[[corner]]
name    = "tt"
process = "nokit"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "insertion_loss_tx"
figure = "sparam.il_tx_db"
max    = 3.0
at     = {temp = [27]}
