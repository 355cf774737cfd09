* model block run: pass device current and capacitances against its gate drive

Vdd vin 0 {vdd}
Vpg vin pg dc 0.3 ac 1
Vsd vin vout 0.6
Xpass vin vout pg pass_stage

.control
set wr_singlescale
set wr_vecnames

* drain current over VSG at five VSD; the drain current returns through Vsd
foreach vsd 0.2 0.35 0.5 0.7 0.9
  alter Vsd dc = $vsd
  dc Vpg 0 1.5 10m
  let vsg = v(vin) - v(pg)
  let i_pass = -i(Vsd)
  wrdata model_pass_{$vsd}.txt vsg i_pass
end

* capacitances at 1 kHz, VSD 0.6 V: to VOUT from the current Vsd carries, the rest to VIN
alter Vsd dc = 0.6
foreach vsg 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter Vpg dc = $vsg
  ac lin 1 1k 1k
  let c_miller = abs(imag(i(Vsd)))/(2*pi*1k)
  let c_total = abs(imag(i(Vpg)))/(2*pi*1k)
  echo "capacitance $vsg $&c_miller $&c_total"
end
.endc
.end
