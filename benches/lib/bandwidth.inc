* -3 dB frequency of bw_gain, an ac magnitude vector, against its value at the first frequency
* printed as bw_khz, with any peaking above that value as peaking_db
.control
let bw_gain_db = db(bw_gain)
let bw_low_db = bw_gain_db[0]
let bw_cut_db = bw_low_db - 3
meas ac bw_cut when bw_gain_db = bw_cut_db fall=1
let bw_khz = bw_cut/1000
let peaking_db = vecmax(bw_gain_db) - bw_low_db
echo "bw_khz = $&bw_khz"
echo "peaking_db = $&peaking_db"
.endc
