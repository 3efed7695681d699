signoff sim signoff/crossings.toml clock startup --samples 0 -j 2 --corner ss --at temp=-40 --at vdd=1.62 --out build/crossings/cold
