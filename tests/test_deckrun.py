import os

import pytest

from kumsel import deckrun, simulator


def test_seconds_known_answers_and_refusal():
    assert deckrun.seconds("10n") == pytest.approx(1e-8)
    assert deckrun.seconds("0.5n") == pytest.approx(5e-10)
    assert deckrun.seconds("28.3u") == pytest.approx(2.83e-5)
    assert deckrun.seconds("1e-9") == pytest.approx(1e-9)
    for text in ("", "ten", "10x", "n"):
        with pytest.raises(deckrun.DeckError):
            deckrun.seconds(text)


def test_nanoseconds_known_answers_and_refusal():
    assert simulator.nanoseconds(1e-9) == "1n"
    assert simulator.nanoseconds(5e-10) == "0.5n"
    assert simulator.nanoseconds(5e-9) == "5n"
    for value in (0.0, -1e-9):
        with pytest.raises(simulator.SimulationError):
            simulator.nanoseconds(value)


DECK = ["Title", "R1 a 0 1k", ".control", "option method=gear xtrtol=7 klu", "tran 1n 28.3u 0 10n", ".endc"]


def test_numerics_tokens_mark_the_tran_and_option_lines():
    lines, step = deckrun.numerics_tokens(DECK)
    assert step == pytest.approx(1e-8)
    assert lines[4] == "tran 1n 28.3u 0 @MAX_STEP@"
    assert lines[3] == "option method=gear xtrtol=7 klu@OPTIONS@"
    assert lines[:3] == DECK[:3]


def test_numerics_tokens_refuse_a_deck_they_cannot_mark():
    for deck in (DECK[:4] + DECK[5:],                        # no tran line
                 DECK[:3] + DECK[4:],                        # no option line
                 DECK + ["tran 1n 2u 0 1n"],                  # two tran lines
                 DECK[:4] + ["tran 1n 28.3u"] + DECK[5:]):    # no maximum step
        with pytest.raises(deckrun.DeckError):
            deckrun.numerics_tokens(deck)


def test_inline_writes_in_project_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "rig.sp").write_text('Xa 1 2 cell\n.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (tmp_path / "deck.sp").write_text("Title\n.include benches/rig.sp\n.include /abs/models.lib\n.end\n")
    lines = deckrun.inline(str(tmp_path / "deck.sp"), str(tmp_path))
    assert lines[0] == "Title"
    assert "Xa 1 2 cell" in lines
    assert f'.model m d_cosim sim_args=["{tmp_path}/build/x.vvp"]' in lines
    assert ".include /abs/models.lib" in lines
    assert not any(line.startswith(".include benches") for line in lines)


def test_inline_refuses_a_missing_file_and_a_loop(tmp_path):
    (tmp_path / "a.sp").write_text("A\n.include b.sp\n")
    with pytest.raises(deckrun.DeckError, match="cannot read"):
        deckrun.inline(str(tmp_path / "a.sp"), str(tmp_path))
    (tmp_path / "b.sp").write_text("* B\n.include a.sp\n")
    with pytest.raises(deckrun.DeckError, match="includes itself"):
        deckrun.inline(str(tmp_path / "a.sp"), str(tmp_path))


def test_figures_read_printed_values_only():
    text = ("row_start           =  7.631230e-06\n"
            "p_active            =  3.368986e-04 from=  7.6e-06 to=  2.4e-05\n"
            "analog_pd_ua = 0.343561\n"
            "No. of Data Rows : 107537\n"
            "note = not a number\n"
            "code = -40\n")
    assert deckrun.figures(text) == [("row_start", "7.631230e-06"), ("p_active", "3.368986e-04"),
                                     ("analog_pd_ua", "0.343561"), ("code", "-40")]


class FakeDeck(deckrun.Deck):
    """A deck whose ngspice runs are replaced: the first `stops` stop on their time step."""

    def __init__(self, folder, root, stops):
        self.folder = str(folder)
        self.root = str(root)
        self.header, self.netlist, self.kit_cells = "h.spice", "n.spice", "k.spice"
        self.stops = stops
        self.decks = []

    def run(self, name, lines):
        self.decks.append(lines)
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as handle:
            if len(self.decks) <= self.stops:
                handle.write("doAnalyses: TRAN:  Timestep too small; time = 1.8e-06\n")
                raise deckrun.DeckError("ngspice failed")
            handle.write("row_start = 7.6e-06\nNo. of Data Rows : 10\n")
        return log


def project(tmp_path, post_body):
    root = tmp_path / "root"
    root.mkdir()
    (root / "deck.sp").write_text("\n".join(DECK) + "\n.end\n")
    (root / "post.py").write_text(post_body)
    folder = tmp_path / "run"
    folder.mkdir()
    return root, folder


def test_run_deck_reruns_from_the_deck_step_and_prints_all_figures(tmp_path):
    root, folder = project(tmp_path, "print('dark_code_x16_m4 = -2')\n")
    deck = FakeDeck(folder, root, stops=2)
    found = deck.run_deck("deck.sp", "post.py")
    assert found == [("row_start", "7.6e-06"), ("dark_code_x16_m4", "-2"), ("reruns", "2")]
    assert deck.decks[0][:4] == ["Title", ".include h.spice", ".include n.spice", ".include k.spice"]
    # the deck's own step, then a tighter reltol at that step, then half the step
    assert "tran 1n 28.3u 0 10n" in deck.decks[0] and "option method=gear xtrtol=7 klu" in deck.decks[0]
    assert "tran 1n 28.3u 0 10n" in deck.decks[1] and "option method=gear xtrtol=7 klu reltol=1e-4" in deck.decks[1]
    assert "tran 1n 28.3u 0 5n" in deck.decks[2] and "option method=gear xtrtol=7 klu" in deck.decks[2]
    assert ".end" not in deck.decks[1]
    assert (folder / "run.stopped1.log").exists() and (folder / "run.stopped2.log").exists()
    assert (folder / "reruns.log").read_text().count("Timestep too small") == 2


def test_run_deck_fails_on_a_failed_post_script_and_a_fourth_stop(tmp_path):
    root, folder = project(tmp_path, "import sys\nsys.exit('post: the waveform has no column v(comp)')\n")
    with pytest.raises(deckrun.DeckError, match="no column"):
        FakeDeck(folder, root, stops=0).run_deck("deck.sp", "post.py")
    (tmp_path / "b").mkdir()
    root2, folder2 = project(tmp_path / "b", "print('x = 1')\n")
    with pytest.raises(deckrun.DeckError):
        FakeDeck(folder2, root2, stops=4).run_deck("deck.sp", "post.py")


def test_main_refuses_wrong_arguments(capsys):
    assert deckrun.main(["only_one.sp"]) == 2
    assert "usage" in capsys.readouterr().err
