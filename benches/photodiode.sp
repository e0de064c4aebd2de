* Pinned photodiode, bench model behind the pixel's fd_in
.subckt photodiode fd_in tx_d light vss electrons=0 pinning=0.5 threshold=0.5 transfer=20n

* light sense and bucket
* The bucket holds the collected charge (1 V per fC) and gives it up only
* while tx_d is high, so every tx pulse hands over all the charge collected
* since the one before. A bench asks for N electrons in a row by driving
* N*1.602e-19 C into light between the row's photodiode reset (the tx pulse
* that opens with rst) and its transfer pulse, for example 10000 e as
* 16.02 nA for 100 ns. electrons is charge already there at time zero.
Vlight light vss 0
Fcollect vss bucket Vlight 1
Cbucket bucket vss 1f
Vstart start vss {electrons*1.602177e-19/1f}
Rbucket bucket start 1e18   ; sets the start charge as the operating point, leaks nothing over a bench

* transfer window
* The analog tx follows tx_d about 1 ns late, so charge flows from about 7 ns
* after tx_d rises until it falls.
Bopen open vss v = 1/(1 + exp(-(v(tx_d) - {threshold})/0.02))
Rlate open late 3k
Clate late vss 1p
Bflow flow vss v = 1/(1 + exp(-(v(late) - 0.9)/0.01))

* transfer and pin
* The pin only sources current. An empty photodiode then never hands
* electrons to the floating diffusion, and the tx fall cannot pull fd_in
* below the pinning level, so it never forward-biases. Keep transfer near
* its default, because a much faster exponential overshoots the bucket at a
* 10 ns maximum step (3 ns delivered about 7 % too much charge).
Bempty bucket vss i = v(flow)*max(v(bucket), 0)*1f/{transfer}
Btransfer fd_in vss i = v(flow)*max(v(bucket), 0)*1f/{transfer} - max({pinning} - v(fd_in), 0)*1m
.ends photodiode
