| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop differential DC gain at balanced output, transistors | at least 80 | 93.80 | dB | ss_hot | 93.80 | 105.39 | met |
| lowest right-half-plane zero of the fitted open-loop response over the unity-gain frequency | at least 10 | 9.17 | x | ss_hot | 9.17 | 16.52 | missed |
| differential residue error at the end of the 218 ns amplification phase against a fourfold-longer phase, residue stepping over the 1.0 Vpp full scale | at most 0.25 | 0.2330 | mV | ss_hot | 0.006236 | 0.2330 | met |
| input-referred noise estimate from .noise, sampling kT/C included, at 125 C | at most 200 | 192.0 | uVrms | ss_hot temp=125 | 184.6 | 192.0 | met |
| worst sub-ADC threshold error against plus and minus Vref/4, offset included, untrimmed, every fixed-seed mismatch sample | at most 60 | 75.0 | mV | ff_cold | 15.6 | 75.0 | missed |
| supply power of the whole stage converting at 2 MS/s, bias reference included | at most 360 | 304.02 | uW | tt | 304.02 | 304.02 | met |
