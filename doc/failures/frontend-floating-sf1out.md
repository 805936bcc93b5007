# Image lag through a floating SF1 output

In the fullscale run at ff_hot, a dark frame read right after the 200 fC frame gave S1 2.3 mV above the first dark frame. The PD and FD started both frames at the same levels.

With ENFE low, SF1OUT floated and crept up through SF1's subthreshold current from wherever the last S2 sample had left it. SF1's gate charge depends on that level, and the level at the moment the reset opened was carried onto FD.

SF1OUT is now parked at VDDH by a PMOS while ENFE is low, which also keeps SF1 off. The same run gives -0.4 mV at ff_hot and -0.7 mV at tt. Because SF1 now starts from off, S1 in darkness is about 30 mV lower at BUF.
