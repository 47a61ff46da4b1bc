# Figures not yet met

Every figure the project owes, with the value measured now and where it is checked. CI prints this file.
No release is cut while a row remains.

| figure | target | measured now | checked in |
|---|---|---|---|
