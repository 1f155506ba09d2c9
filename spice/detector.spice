* detector: PFD, direction latch and gated MODIFY ring

.subckt detector ref fb hold iref_mod up dn modify dir VDD VSS
xpfd ref fb hold up dn qup qdn qup_b qdn_b rst_b VDD VSS det_pfd
xlatch qup qdn qup_b qdn_b rst_b hold start dir VDD VSS det_dirlatch
xring start hold iref_mod modify VDD VSS det_modosc

* wire estimates
Cqup qup VSS 3f
Cqdn qdn VSS 3f
Crst rst_b VSS 3f
Cstart start VSS 2f
Cup up VSS 5f
Cdn dn VSS 5f
Cmodify modify VSS 5f
Cdir dir VSS 5f
.ends detector
