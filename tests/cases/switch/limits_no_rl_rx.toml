# the locked limits without the return_loss_rx row

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = -40
res     = "bcs"
cap     = "bcs"

[[spec]]
name   = "insertion_loss_tx"
figure = "sparam.il_tx_db"
max    = 3.0
unit   = "dB"
cell   = "tr_switch"
about  = "ANT to TX in transmit mode, worst point from 37 to 41 GHz"
at     = {temp = [-40, 27, 125]}

[[spec]]
name   = "insertion_loss_rx"
figure = "sparam.il_rx_db"
max    = 3.5
unit   = "dB"
cell   = "tr_switch"
about  = "ANT to RX in receive mode, worst point from 37 to 41 GHz"
at     = {temp = [-40, 27, 125]}

[[spec]]
name   = "isolation_tx"
figure = "sparam.iso_tx_rx_db"
min    = 25
unit   = "dB"
cell   = "tr_switch"
about  = "TX to RX in transmit mode, worst point from 37 to 41 GHz"
at     = {temp = [-40, 27, 125]}

[[spec]]
name   = "return_loss_tx"
figure = "sparam.rl_tx_db"
min    = 10
unit   = "dB"
cell   = "tr_switch"
about  = "transmit mode, worse of the ANT and TX ports, worst point from 37 to 41 GHz"
at     = {temp = [-40, 27, 125]}

[[spec]]
name   = "input_p1db_tx"
figure = "p1db.ip1db_dbm"
min    = 8
unit   = "dBm"
cell   = "tr_switch"
about  = "available power at TX for 1 dB compression of the ANT output, 39 GHz, transmit mode"
at     = {temp = [-40, 27, 125]}

[[spec]]
name   = "switching_time"
figure = "switching.t_switch_ns"
max    = 10
unit   = "ns"
cell   = "tr_switch"
about  = "TXEN crossing 50 % to the RF envelope at 90 % (turn-on) or 10 % (turn-off), worst of both arms and both edges"
at     = {temp = [-40, 27, 125]}

[[spec]]
name    = "isolation_tx_stretch"
figure  = "sparam.iso_tx_rx_db"
min     = 35
unit    = "dB"
cell    = "tr_switch"
stretch = true
at      = {temp = [-40, 27, 125]}

[[spec]]
name    = "control_current_stretch"
figure  = "control.i_static_ua"
max     = 1
unit    = "uA"
cell    = "tr_switch"
stretch = true
about   = "static current drawn from VDD and TXEN together, worse of the two control states"
at      = {temp = [-40, 27, 125]}
