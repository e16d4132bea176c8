# model

Real-number models of the oscillator, detector and dividers, fitted at each corner. Not built yet; `signoff/pending` lists them under `realnumber_model`.
