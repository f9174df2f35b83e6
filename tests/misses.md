# Listed misses

Each test below fails today and stays in the suite. `tests/conftest.py` prints it as a miss and does not fail the run for it. A failure that is not listed here fails the run.

| Test | Since | Reason |
|---|---|---|
