# GAPS: figures not yet met

One row per figure the library does not meet yet. A test may be marked as a known gap
only by naming its row here (`@pytest.mark.gap("G1")`); nothing else is skipped.
No release is cut while this list holds a row.

| row | requirement | figure not met | since |
|---|---|---|---|
