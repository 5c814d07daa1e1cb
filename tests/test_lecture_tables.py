import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "lecture_tables.py"
TRANSCRIPT = Path(__file__).parent / "cases" / "lecture" / "transcript.md"


@pytest.fixture(scope="module")
def lecture():
    spec = importlib.util.spec_from_file_location("lecture_tables", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tables_are_copied_as_they_stand(lecture, tmp_path):
    lecture.copy_tables(TRANSCRIPT, tmp_path)
    assert (tmp_path / "half_adder.tsv").read_text() == "A\tB\tSum\n0\t0\t0\n1\t1\t0 \n"
    # the title line holds tabs, so it is part of the table; the table ends at the first line without one
    assert (tmp_path / "full_adder.tsv").read_text() == "Full\t\t\nA\tB\tSum\n0\t1\t1\n"
    assert (tmp_path / "propagate_generate.tsv").read_text() == "P\tA\n1\t1\t\n"


def test_note_names_the_command_and_the_slide_times(lecture, tmp_path):
    lecture.copy_tables(TRANSCRIPT, tmp_path)
    note = (tmp_path / "README.md").read_text()
    assert "python3 scripts/lecture_tables.py SOURCE" in note
    assert "Lecture 85: 1-bit Adder design" in note
    for _, time, _ in lecture.TABLES:
        assert f"| {time} |" in note


def test_committed_fixture_matches_its_note(lecture):
    folder = Path(__file__).parent / "fixtures" / "lecture"
    assert sorted(path.name for path in folder.glob("*.tsv")) == sorted(name for name, _, _ in lecture.TABLES)
    assert "tests/fixtures/lecture" in (folder / "README.md").read_text()


@pytest.mark.parametrize("change, message", [
    (("(Refer Slide Time: 01:01)", "(Refer Slide Time: 01:02)"), "0 lines read '\\(Refer Slide Time: 01:01\\)'"),
    (("(Refer Slide Time: 00:10)", "(Refer Slide Time: 02:28)"), "2 lines read"),
    (("P\tA\n1\t1\t\n", "P A\n"), "no table after slide time 05:18"),
    (("P\tA\n1\t1\t\n", "P\tA\n"), "fewer than two lines"),
])
def test_garbled_transcript_fails(lecture, tmp_path, change, message):
    source = tmp_path / "transcript.md"
    source.write_text(TRANSCRIPT.read_text().replace(*change))
    with pytest.raises(lecture.TableError, match=message):
        lecture.copy_tables(source, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_table_stops_at_the_next_slide(lecture, tmp_path):
    source = tmp_path / "transcript.md"
    source.write_text(TRANSCRIPT.read_text().replace("P\tA\n1\t1\t\n", "words\n"))
    with pytest.raises(lecture.TableError, match="no table after slide time 05:18"):
        lecture.copy_tables(source, tmp_path / "out")


def test_missing_source_exits_non_zero(lecture, tmp_path, capsys):
    assert lecture.main([str(tmp_path / "none.md"), str(tmp_path / "out")]) == 1
    assert "lecture_tables:" in capsys.readouterr().err
