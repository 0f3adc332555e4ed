* Bias generator and VMID buffer of the bench, as in the oscillator. An output that no position
* takes is left open, which stops only its own branch.
Xbias ibn1 ibn2 ibn3 ibnl ibnv ibp1 ibp2 ibp3 ibpl vdd 0 bias
Xvmid vmid ibnv vdd 0 vmid_buffer

* NEIGHBOURS
* Loads and sources return to next, which stands for the inputs of the neighbouring OTRAs. Those
* sit at VMID by their own regulation and never load the buffer, so next copies VMID.
Enext next 0 vmid 0 1
