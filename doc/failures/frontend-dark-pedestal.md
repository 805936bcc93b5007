# Front end dark level too close to VSAT

The first front end had SF1 at w=1 l=1 and no FD capacitor of its own. In a fullscale run at tt with the memory and a 90 fF load on BUF, S1 read 2.23 V at BUF in darkness, only 0.13 V above VSAT, so S1 reached VSAT at 1.4 fC.

FD read 0.2 V below VRST in darkness. The transfer runs twenty times longer than the reset pulse, so the PD gives up about 1.4 fC even when it is dark, and SF1 takes further charge from FD when its sink turns on. The long-channel SF1 also needed 1.23 V of Vgs.

SF1 was shortened to l=0.5 (Vgs about 1.03 V) and a 7.6 fF MIM capacitor was added on FD. S1 in darkness is now 2.42 V at tt, 2.44 V at ss_cold and 2.36 V at ff_hot, and FD measures 12.1 fF at tt.
