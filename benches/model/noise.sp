* model block run: noise of the reference filter, the amplifier at its input, and the divider

Vdd vin 0 {vdd}

* reference and its filter
Vref vref_src 0 dc {vref} ac 1
Rref vref_src vref 10meg
Cref vref 0 10p

* amplifier with a balance tail; OUT returns to a PG level through a noiseless 1 Gohm, so its
* input-referred noise is the output noise over the gain
Ibias vin nb {ibias}
XMnb nb nb 0 0 sg13_hv_nmos w=1u l=4u
Iin vin iin 0.5n
Xmirror vin 0 iin nb tail vcp tail_mirror
Vinn inn 0 {vref}
Vinp inp 0 dc {vref + offset} ac 1
Xamp vin 0 inp inn tail vcp outa error_amp
Rout outa pgn 1g noisy=0
Vpg vin pgn 0.4

* divider from a quiet 1.2 V
Vtop top 0 dc 1.2 ac 1
Xdivider top fb 0 fb_divider

.param offset = 0
.options abstol=1e-16 gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
op
print v(outa) v(pgn)
noise v(vref) Vref dec 10 1 100k
setplot noise1
wrdata model_noise_reference.txt onoise_spectrum
noise v(outa) Vinp dec 10 1 100k
setplot noise3
wrdata model_noise_amplifier.txt inoise_spectrum
noise v(fb) Vtop dec 10 1 100k
setplot noise5
wrdata model_noise_divider.txt onoise_spectrum
.endc
.end
