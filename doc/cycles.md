# Start-up against the cycles setting

Written by make cycles (bench/startup.py --cycles) from the startup bench's block runs at typical.

| Corner | cycles | N | Chirp (us) | Injected (uA) | Start-up, boost held (us) | Start-up (us) | Without injection (us) | Speedup |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 2 | 6.3 | 17.4 | 96.1 | 96.1 | 348.7 | 3.63 |
| typical | 1 | 4 | 12.7 | 24.2 | 93.5 | 93.5 | 348.7 | 3.73 |
| typical | 2 | 6 | 19.0 | 29.5 | 94.4 | 94.4 | 348.7 | 3.70 |
| typical | 3 | 8 | 25.3 | 34.8 | 96.3 | 96.3 | 348.7 | 3.62 |
| typical | 4 | 10 | 31.7 | 34.1 | 103.2 | 103.2 | 348.7 | 3.38 |
| typical | 5 | 12 | 38.0 | 39.0 | 105.8 | 105.8 | 348.7 | 3.30 |
| typical | 6 | 14 | 44.4 | 37.3 | 113.4 | 113.4 | 348.7 | 3.08 |
| typical | 7 | 16 | 50.7 | 37.8 | 119.4 | 119.4 | 348.7 | 2.92 |
