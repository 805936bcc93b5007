# DN threshold low where the OTA was slow to come back from the UP step

## What was seen
make crossings on 97cd397 gave the DN threshold 8.23 mV at ss, 70 C and low supplies (ss_hot_low) and 9.08 mV at fs_hot_high, under the 9 mV of the threshold rows, while UP stayed within 10.5 to 12.5 mV. At the locked corners DN sat 0.5 to 1.2 mV under UP (10.96, 10.29 and 11.28 mV against 11.74, 11.34 and 11.49 mV at tt, ss_cold and ff_hot).

## Cause
VTH steps up for UP from 20.0 to 21.2 us and down for DN from 21.5 us, and STB_DN came 0.8 us after the down step. The OTA and its output-to-REF loop must first come back from the UP step and then follow the down step, so at the strobe the OTA's output had not settled and the decision still leaned towards no DN. The slow OTA at ss, 70 C and low supplies showed it most. Moving only STB_DN to 1.0 us after the step raised DN at ss_hot_low from 8.23 to 9.42 mV (threshold bench alone at that crossing).

## Fix
VTH stays down until 23.2 us and STB_DN comes at 22.8 us, 1.3 us into the step, in the RTL (stb_dn at cycles 228 to 230), the benches' drive and the model's bench; CLR still starts at 23.5 us. The threshold bench then gave DN 11.74, 11.52 and 11.95 mV at tt, ss_cold and ff_hot (signoff sim of bd3376d), within 0.5 mV of UP at each, and make crossings on bd3376d gave DN 10.23 mV at ss_hot_low and 10.70 mV at fs_hot_high.
