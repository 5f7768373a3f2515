VDTA top dc bench: quiescent current of the core on its own bias block, and the block's current
* iq is the current of vdd, the core alone, with the body current that flows from its DTMOS wells into
* vb1 to vb4 and the inputs. i_block is the current of vdd_bias, the bias block alone.
.include benches/vdta_top.inc

.control
let iq = -i(vdd)*1e9
let i_block = -i(vbias)*1e9
let agnd_mv = v(agnd)*1e3
echo iq = $&iq
echo i_block = $&i_block
echo analog_ground = $&agnd_mv
foreach node vb1 vb2 vb3 vb4
  let level = v(xdut.$node)*1e3
  echo $node = $&level
end
.endc
.end
