Line bias noise at its operating points
* ==============================================================================
* model_noise.sp         .noise of the line bias for the model
* ==============================================================================
* The line's bias leg into ibias has the same gate, length and so the same
* relative noise from pbias as every starving pmos. Its own noise adds a
* little, which keeps the estimate on the safe side.


vsup   vdd  0 {vdd}

* line bias, ibias sunk at a diode-like 0.5 V through a sense source
vin    vc   0 dc 0.6 ac 1
xline  0 lout vc 0 0 vdd ibias vdd 0  dll_vcdl
vsense ibias ibx 0
vib    ibx  0 0.5
hsense nb   0 vsense 10k
rnb    nb   0 1meg
cload  lout 0 10f

.options rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
set appendwrite
foreach vc 0.40 0.60 0.80
  alter vin dc = $vc
  op
  let i_bias = i(vsense)
  echo "point $vc" >> bias_points.txt
  print i_bias >> bias_points.txt
  noise v(nb) vin dec 20 1k 10g
  setplot previous
  wrdata bias_noise.txt onoise_spectrum
  setplot const
end
.endc
.end
