"""Write the broken raw files of the reader tests from the ngspice RC files."""

from pathlib import Path

here = Path(__file__).parent
binary = (here / "rc_step_binary.raw").read_bytes()
ascii_text = (here / "rc_step_ascii.raw").read_bytes()

# TRUNCATED
(here / "truncated_binary.raw").write_bytes(binary[:8000])
(here / "truncated_ascii.raw").write_bytes(b"".join(ascii_text.splitlines(keepends=True)[:1500]))
(here / "truncated_ascii_last_value.raw").write_bytes(ascii_text[:-6])

# GARBLED HEADERS
head, separator, data = binary.partition(b"Binary:\n")
garbled = {
    "garbled_points.raw": head.replace(b"No. Points: 531\n", b"No. Points: 5x1\n"),
    "garbled_no_variables.raw": head.replace(b"No. Variables: 3\n", b""),
    "garbled_flags.raw": head.replace(b"Flags: real\n", b"Flags: real forward\n"),
}
for name, text in garbled.items():
    assert text != head, name
    (here / name).write_bytes(text + separator + data)
(here / "garbled_no_binary_section.raw").write_bytes(head + data)
