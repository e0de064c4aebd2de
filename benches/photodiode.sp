* Pinned photodiode, bench model for the pixel's fd_in
*
* Charge is kept in a bucket (1 V per fC on bucket) and leaves through fd_in
* only while tx_d is high, and fd_in is held at or above the pinning level,
* so it never forward-biases. The bucket collects the current into light at all times, plus
* electrons at time zero, so each tx pulse hands over everything collected
* since the previous one. To give row k exactly N electrons, drive light with
* N*1.602e-19 C between the tx pulses of rows k-1 and k (10000 e is 16.02 nA
* for 100 ns).
.subckt photodiode fd_in tx_d light vss electrons=0 pinning=0.5 threshold=0.5 transfer=20n

* light sense and bucket
Vlight light vss 0
Cbucket bucket vss 1f
Rbucket bucket vss 1e18
Bcollect vss bucket i = i(Vlight) + (time < 1n ? {electrons}*1.602177e-19/1n : 0)

* transfer window from the logic-level tx
* The analog tx follows tx_d about 1 ns late, so charge flows from about 7 ns
* after the rise of tx_d until its fall.
Bopen open vss v = 1/(1 + exp(-(v(tx_d) - {threshold})/0.02))
Rlate open late 3k
Clate late vss 1p
Bflow flow vss v = 1/(1 + exp(-(v(late) - 0.9)/0.01))

* transfer into the floating diffusion
* The pin only sources current, so an empty photodiode never hands electrons
* to the floating diffusion, and it stops the tx fall from driving fd_in
* below the pinning level.
Bempty bucket vss i = v(flow)*max(v(bucket), 0)*1f/{transfer}
Btransfer fd_in vss i = v(flow)*max(v(bucket), 0)*1f/{transfer} - max({pinning} - v(fd_in), 0)*1m
.ends photodiode
