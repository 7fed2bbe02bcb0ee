# whole filter with a resetting SAR load, the project's own rows
