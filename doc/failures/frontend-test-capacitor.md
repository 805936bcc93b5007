# Test step that did not track FD over corners

The first test capacitor was the kit's smallest MOM capacitor (sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield, 0.78 fF at tt). In a scratch testbench of the front end and memory in test mode, a 0.45 V step on TP gave 23.2 mV at BUF at tt, 24.5 mV at ss_cold and only 16.9 mV at ff_hot.

The kit scales that MOM capacitor by 0.79 to 1.21 over the capacitor corners, while most of FD is MIM, which moves far less.

CT is now the smallest MIM (w=l=1, 2.6 fF), and the FD capacitor was reduced to keep FD at 12 fF. The same testbench with a 0.136 V step gives 24.9 mV at tt, 26.6 mV at ss_cold and 22.3 mV at ff_hot.
