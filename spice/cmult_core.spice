.subckt cmult_core VDD VSS VDDO VSSO PIN IN BPQ CPQ CNQ VBP VCP VCN IRQ DRAIN PLATE

Xinput  VDD VSS IN BPQ CPQ CNQ cmult_input
Xqfg    VDD VSS IN BPQ CPQ CNQ VBP VCP VCN IRQ cmult_qfg
Xoutput VDD VSS VDDO VSSO DRAIN IN BPQ CPQ CNQ cmult_output
Xcbase  PIN PLATE VSS cmult_cbase

.ends cmult_core
