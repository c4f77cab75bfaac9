# map_est: lock held back by a saturated count of good windows

The triangle-pulse tests of rx_logic (`/work/venv/bin/python -m pytest -q tests/test_logic_units.py -k triangle`) reached tracking at word 1,100 (0.4 % slow) and 1,600 (no offset and 0.4 % fast), past their limit of 1,000 words. The lock detector counts good windows in good_run, which saturates at 3, and gave lock only when good_run was exactly 2. Windows are judged while the lock gear still runs, so on a clean input the count reached 3 before the gear ended (about word 600), and lock then waited for a window that was not good to clear it. The test's limit is right, because a loop that has pulled in by the end of its gear shows it within three windows.

The fix gives lock on a good window once good_run is at least 2. All three offsets now reach tracking at word 700.

The saturated count had also hidden part of the weakness described in the note on the logic bench's false lock. At 6 % offset every window is good, so the old detector never locked there by accident. With the fix it locks, and the logic bench's 6 % case fails as the 10 % case did.
