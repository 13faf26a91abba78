from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5:
            found[words[0]] = words[5:]
    return found


def test_law_copy_feeds_the_same_pmos_stack_as_the_core():
    core = devices(ROOT / "spice" / "lna_bias.spice")
    bench = devices(ROOT / "benches" / "mismatch" / "mismatch.sp")
    for name in ("xmp0", "xmp0c"):
        assert bench[f"{name}_copy"] == core[name], name
