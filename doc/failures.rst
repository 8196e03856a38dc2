Design failures
===============

Each note gives what failed, why, and what was changed. Notes are added as failures are met and are
never removed once the design has moved on.

