# Start-up against the cycles setting

Written by make cycles (bench/model.py --cycles) from the model bench's block runs at typical.

| Corner | cycles | N | Chirp (us) | Injected (uA) | Start-up, boost held (us) | Start-up (us) | Without injection (us) | Speedup |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 2 | 6.3 | 17.4 | 239.4 | 239.4 | 499.0 | 2.08 |
| typical | 1 | 4 | 12.7 | 24.2 | 236.5 | 236.5 | 499.0 | 2.11 |
| typical | 2 | 6 | 19.0 | 29.7 | 237.1 | 237.1 | 499.0 | 2.10 |
| typical | 3 | 8 | 25.3 | 35.3 | 238.7 | 238.7 | 499.0 | 2.09 |
| typical | 4 | 10 | 31.7 | 34.6 | 245.6 | 245.6 | 499.0 | 2.03 |
| typical | 5 | 12 | 38.0 | 39.9 | 248.0 | 248.0 | 499.0 | 2.01 |
| typical | 6 | 14 | 44.4 | 38.2 | 255.5 | 255.5 | 499.0 | 1.95 |
| typical | 7 | 16 | 50.7 | 38.3 | 261.8 | 261.8 | 499.0 | 1.91 |
