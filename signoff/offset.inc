# gm cell output offset in mismatch, the project's own rows
