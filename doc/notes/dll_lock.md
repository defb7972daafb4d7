# Loop stuck at start-up

The first dll_lock run at tt never locked. tapn7 stayed 2.2 ns ahead of ref, and both up and dn were high all the time. The PFD reset path had three inverters after the OAI gate, whose output is already the active-high reset, so the flops were never reset. Two inverters are now used.

After that fix a shorter run showed vref at 0.08 V while start was low. The hold switches tied vcp and vcn to taps of the same ladder that gave vref, and the steering pairs sank 25 uA through them. vref fell, the common-mode loop turned the output sources off, and the pump held itself in that state. vref now comes from a divider of its own, so the presets carry only the pump's imbalance.
