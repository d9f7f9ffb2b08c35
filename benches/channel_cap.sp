lone channel bank capacitance at every code
* ============================================================================
* channel_cap.sp : channel bank alone, AC at the tank's common mode
* ============================================================================
* The bank sits alone in this deck because an AC point re-solves the whole
* deck's operating point, which costs about 1.5 s a code beside the DCO.

.param cm=0.55

vdd     vdd    0 {vdd}
vprobep probep 0 dc {cm} ac 0.5
vproben proben 0 dc {cm} ac 0.5 180
xprobe  probep proben pc0 pc1 pc2 pc3 pc4 pc5 vdd 0 channel_bank

* code lines through 1 kohm
vpc0 pcd0 0 0
vpc1 pcd1 0 0
vpc2 pcd2 0 0
vpc3 pcd3 0 0
vpc4 pcd4 0 0
vpc5 pcd5 0 0
rpc0 pcd0 pc0 1k
rpc1 pcd1 pc1 1k
rpc2 pcd2 pc2 1k
rpc3 pcd3 pc3 1k
rpc4 pcd4 pc4 1k
rpc5 pcd5 pc5 1k

.control
set num_threads=1
let supply = @vdd[dc]
echo "code cap_ff" > channel_cap.txt
let code = 0
while code < 64
  let level = supply*(floor(code/1) - 2*floor(code/2))
  alter vpc0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vpc1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vpc2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vpc3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vpc4 dc = $&level
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vpc5 dc = $&level
  ac lin 1 2.4G 2.4G
  let cap_ff = 1e15*abs(imag(i(vprobep)))/(2*pi*2.4e9)
  echo "$&code $&cap_ff" >> channel_cap.txt
  destroy
  let code = code + 1
end
.endc
.end
