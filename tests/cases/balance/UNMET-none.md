# Figures not yet met

None: the balance cases are judged against this empty list (every imbalance over the limit is a finding).
