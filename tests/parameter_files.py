def variant(tmp_path, base, **changes):
    """A copy of a model parameter file with some values changed."""
    lines = []
    for line in base.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            line = f"{name} = {changes.pop(name)!r}"
        lines.append(line)
    assert not changes, f"{base.name} has no {', '.join(changes)}"
    path = tmp_path / f"{base.stem}_variant.params"
    path.write_text("\n".join(lines) + "\n")
    return path
