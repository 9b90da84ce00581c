OMERA channel: 14 dB stripline loss at 1 GHz between 100 ohm ports
.include $ROOT/benches/channel/ch14db.spice

* 100 ohm differential source and load, pads excluded
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp inp 50
Rsn srcn inn 50
Xch inp inn outp outn ch14db
Rlp outp 0 50
Rln outn 0 50

.control
ac lin 1 1e9 1e9
let transfer = 2 * (v(outp) - v(outn))
let loss = -db(transfer)
echo "loss_db = $&loss"
.endc
.end
