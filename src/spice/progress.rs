//! Points done of those planned, transients and elapsed time of one engine, on stderr.

use anyhow::{bail, Result};
use std::io::{IsTerminal, Write};
use std::sync::{Mutex, MutexGuard};
use std::time::Duration;

/// Off a terminal a line is written each time this many more points are done
pub const LINE_EVERY: u64 = 50;

/// The environment variable that turns progress off for every engine of a command
pub const VARIABLE: &str = "NECRUN_PROGRESS";

const BAR_CELLS: usize = 20;

// A wrapped line cannot be redrawn with a carriage return, so the bar is kept below 80
// columns and a long label gives up its start.
const BAR_COLUMNS: usize = 79;

pub struct Progress {
    label: String,
    terminal: bool,
    state: Mutex<State>,
}

struct State {
    sink: Box<dyn Write + Send>,
    planned: u64,
    done: u64,
    shown: u64, // points done at the last plain line
    drawn: usize, // columns of the bar now on the terminal
}

/// Whether progress is wanted, from the value of NECRUN_PROGRESS
pub fn wanted(value: Option<&str>) -> Result<bool> {
    match value {
        None | Some("on") => Ok(true),
        Some("off") => Ok(false),
        Some(other) => bail!("{VARIABLE} must be on or off, not {other:?}"),
    }
}

impl Progress {
    pub fn new(label: &str, sink: Box<dyn Write + Send>, terminal: bool) -> Progress {
        Progress { label: label.to_string(), terminal, state: Mutex::new(State { sink, planned: 0, done: 0, shown: 0, drawn: 0 }) }
    }

    /// A bar when stderr is a terminal, plain lines otherwise
    pub fn stderr(label: &str) -> Progress {
        let terminal = std::io::stderr().is_terminal();
        Progress::new(label, Box::new(std::io::stderr()), terminal)
    }

    /// Points handed to the engine
    pub fn plan(&self, points: usize, transients: u64, elapsed: Duration) {
        let mut state = self.lock();
        state.planned += points as u64;
        if self.terminal {
            self.draw(&mut state, transients, elapsed);
        }
    }

    /// One point finished, run or taken from the cache
    pub fn point_done(&self, transients: u64, elapsed: Duration) {
        let mut state = self.lock();
        state.done += 1;
        if self.terminal {
            self.draw(&mut state, transients, elapsed);
        } else if state.done % LINE_EVERY == 0 {
            let text = line(&self.label, state.done, state.planned, transients, elapsed) + "\n";
            state.shown = state.done;
            emit(&mut state, &text);
        }
    }

    /// Clears the bar at the end of a batch, so that what the command prints next starts on a clean line
    pub fn pause(&self) {
        let mut state = self.lock();
        if state.drawn > 0 {
            let text = format!("\r{}\r", " ".repeat(state.drawn));
            state.drawn = 0;
            emit(&mut state, &text);
        }
    }

    /// The last line, unless nothing was planned or a plain line already gave the same count
    pub fn close(&self, transients: u64, elapsed: Duration) {
        let mut state = self.lock();
        if state.planned == 0 || (!self.terminal && state.shown == state.done) {
            return;
        }
        let mut text = line(&self.label, state.done, state.planned, transients, elapsed);
        if self.terminal {
            let width = text.chars().count();
            text = format!("\r{text}{}", " ".repeat(state.drawn.saturating_sub(width)));
            state.drawn = 0;
        }
        state.shown = state.done;
        text.push('\n');
        emit(&mut state, &text);
    }

    fn draw(&self, state: &mut State, transients: u64, elapsed: Duration) {
        let text = bar(&self.label, state.done, state.planned, transients, elapsed);
        let width = text.chars().count();
        let cover = " ".repeat(state.drawn.saturating_sub(width));
        state.drawn = width;
        emit(state, &format!("\r{text}{cover}"));
    }

    fn lock(&self) -> MutexGuard<'_, State> {
        self.state.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }
}

// A stderr that cannot be written must not stop the run, so write errors are dropped.
fn emit(state: &mut State, text: &str) {
    let _ = state.sink.write_all(text.as_bytes());
    let _ = state.sink.flush();
}

// FORMATS

/// A plain line, for logs and the end of a run
pub fn line(label: &str, done: u64, planned: u64, transients: u64, elapsed: Duration) -> String {
    format!("{label}: {done} of {planned} points done, {transients} transients, {} elapsed", clock(elapsed))
}

/// The terminal line: bar, counts, elapsed time and as much of the label as fits
pub fn bar(label: &str, done: u64, planned: u64, transients: u64, elapsed: Duration) -> String {
    let filled = if planned == 0 { 0 } else { (done.min(planned) * BAR_CELLS as u64 / planned) as usize };
    let mut text = format!("[{}{}] {done}/{planned} points, {transients} transients, {}", "#".repeat(filled), ".".repeat(BAR_CELLS - filled), clock(elapsed));
    let room = BAR_COLUMNS.saturating_sub(text.chars().count() + 1);
    let length = label.chars().count();
    if room > 3 && length > 0 {
        let shown: String = if length <= room { label.to_string() } else { format!("...{}", label.chars().skip(length - (room - 3)).collect::<String>()) };
        text.push(' ');
        text.push_str(&shown);
    }
    text
}

/// Elapsed time as M:SS, or H:MM:SS from an hour on
pub fn clock(elapsed: Duration) -> String {
    let seconds = elapsed.as_secs();
    let (hours, minutes, seconds) = (seconds / 3600, seconds / 60 % 60, seconds % 60);
    if hours > 0 {
        format!("{hours}:{minutes:02}:{seconds:02}")
    } else {
        format!("{minutes}:{seconds:02}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::Arc;

    /// A sink whose bytes the test reads back
    #[derive(Clone, Default)]
    struct Shared(Arc<Mutex<Vec<u8>>>);

    impl Write for Shared {
        fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
            self.0.lock().unwrap().extend_from_slice(bytes);
            Ok(bytes.len())
        }

        fn flush(&mut self) -> std::io::Result<()> {
            Ok(())
        }
    }

    impl Shared {
        fn text(&self) -> String {
            String::from_utf8(self.0.lock().unwrap().clone()).unwrap()
        }
    }

    fn second(seconds: u64) -> Duration {
        Duration::from_secs(seconds)
    }

    // FORMATS

    #[test]
    fn plain_line_gives_counts_and_clock() {
        assert_eq!(line("char-sg13g2_dlhq_1-tt-crunched", 50, 212, 48, second(65)), "char-sg13g2_dlhq_1-tt-crunched: 50 of 212 points done, 48 transients, 1:05 elapsed");
        assert_eq!(line("job", 0, 0, 0, Duration::ZERO), "job: 0 of 0 points done, 0 transients, 0:00 elapsed");
    }

    #[test]
    fn clock_switches_to_hours_at_one_hour() {
        assert_eq!(clock(Duration::from_millis(59_999)), "0:59");
        assert_eq!(clock(second(60)), "1:00");
        assert_eq!(clock(second(803)), "13:23");
        assert_eq!(clock(second(3599)), "59:59");
        assert_eq!(clock(second(3600)), "1:00:00");
        assert_eq!(clock(second(3723)), "1:02:03");
    }

    #[test]
    fn bar_fills_with_the_share_done() {
        assert_eq!(bar("job", 0, 40, 0, Duration::ZERO), "[....................] 0/40 points, 0 transients, 0:00 job");
        assert_eq!(bar("job", 20, 40, 19, second(7)), "[##########..........] 20/40 points, 19 transients, 0:07 job");
        assert_eq!(bar("job", 39, 40, 39, second(7)), "[###################.] 39/40 points, 39 transients, 0:07 job");
        assert_eq!(bar("job", 40, 40, 40, second(7)), "[####################] 40/40 points, 40 transients, 0:07 job");
        assert_eq!(bar("job", 0, 0, 0, Duration::ZERO), "[....................] 0/0 points, 0 transients, 0:00 job");
    }

    #[test]
    fn long_label_keeps_its_end_below_80_columns() {
        let label = "contour-sg13g2_sdfbbp_1-tt-SCE-crunched-tables";
        let text = bar(label, 12345, 23456, 12000, second(4000));
        assert_eq!(text.chars().count(), BAR_COLUMNS, "{text}");
        assert!(text.ends_with(" ...-tables"), "{text}");

        // a label that just fits is written whole
        let short = bar("", 1, 2, 1, Duration::ZERO);
        let fits = "x".repeat(BAR_COLUMNS - short.chars().count() - 1);
        assert_eq!(bar(&fits, 1, 2, 1, Duration::ZERO).chars().count(), BAR_COLUMNS);
        assert!(bar(&fits, 1, 2, 1, Duration::ZERO).ends_with(&format!(" {fits}")));
        let over = format!("{fits}y");
        let cut = bar(&over, 1, 2, 1, Duration::ZERO);
        assert_eq!(cut.chars().count(), BAR_COLUMNS);
        assert!(cut.ends_with("xxy") && cut.contains(" ..."), "{cut}");
    }

    #[test]
    fn variable_is_on_off_or_unset() {
        assert!(wanted(None).unwrap());
        assert!(wanted(Some("on")).unwrap());
        assert!(!wanted(Some("off")).unwrap());
        for garbled in ["", "0", "OFF", "no", " off"] {
            let error = wanted(Some(garbled)).unwrap_err().to_string();
            assert!(error.contains("NECRUN_PROGRESS must be on or off"), "{garbled:?}: {error}");
        }
    }

    // PLAIN LINES

    #[test]
    fn plain_sink_writes_a_line_every_50_points() {
        let sink = Shared::default();
        let progress = Progress::new("job", Box::new(sink.clone()), false);
        progress.plan(120, 0, Duration::ZERO);
        assert_eq!(sink.text(), "", "planning alone writes nothing off a terminal");
        for _ in 0..49 {
            progress.point_done(7, second(1));
        }
        assert_eq!(sink.text(), "", "49 points");
        progress.point_done(8, second(2));
        assert_eq!(sink.text(), "job: 50 of 120 points done, 8 transients, 0:02 elapsed\n");
        progress.point_done(9, second(3));
        progress.pause();
        assert_eq!(sink.text().lines().count(), 1, "51 points: {}", sink.text());
        for _ in 52..=100 {
            progress.point_done(60, second(4));
        }
        assert_eq!(sink.text(), "job: 50 of 120 points done, 8 transients, 0:02 elapsed\njob: 100 of 120 points done, 60 transients, 0:04 elapsed\n");
        assert!(!sink.text().contains('\r'));

        // the line at 100 already gave the count, so closing adds nothing
        progress.close(60, second(5));
        assert_eq!(sink.text().lines().count(), 2);
    }

    #[test]
    fn plain_close_gives_the_count_past_the_last_line() {
        let sink = Shared::default();
        let progress = Progress::new("job", Box::new(sink.clone()), false);
        progress.plan(30, 0, Duration::ZERO);
        progress.plan(30, 0, Duration::ZERO);
        for _ in 0..51 {
            progress.point_done(40, second(1));
        }
        progress.close(41, second(61));
        let text = sink.text();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines, ["job: 50 of 60 points done, 40 transients, 0:01 elapsed", "job: 51 of 60 points done, 41 transients, 1:01 elapsed"]);
    }

    #[test]
    fn nothing_planned_writes_nothing() {
        for terminal in [false, true] {
            let sink = Shared::default();
            let progress = Progress::new("job", Box::new(sink.clone()), terminal);
            progress.pause();
            progress.close(0, second(3));
            assert_eq!(sink.text(), "", "terminal {terminal}");
        }
    }

    // TERMINAL BAR

    #[test]
    fn terminal_bar_is_redrawn_in_place_and_cleared_between_batches() {
        let sink = Shared::default();
        let progress = Progress::new("job", Box::new(sink.clone()), true);
        progress.plan(4, 0, Duration::ZERO);
        assert_eq!(sink.text(), "\r[....................] 0/4 points, 0 transients, 0:00 job");
        progress.point_done(1, second(1));
        progress.point_done(2, second(2));
        let text = sink.text();
        let frames: Vec<&str> = text.split('\r').filter(|f| !f.is_empty()).collect();
        assert_eq!(frames, ["[....................] 0/4 points, 0 transients, 0:00 job", "[#####...............] 1/4 points, 1 transients, 0:01 job", "[##########..........] 2/4 points, 2 transients, 0:02 job"]);
        assert!(!text.contains('\n'), "a bar never ends its line: {text:?}");

        // the end of a batch blanks the bar, and a second pause writes nothing
        let before = sink.text().len();
        progress.pause();
        let width = "[##########..........] 2/4 points, 2 transients, 0:02 job".len();
        assert_eq!(&sink.text()[before..], format!("\r{}\r", " ".repeat(width)));
        let before = sink.text().len();
        progress.pause();
        assert_eq!(sink.text().len(), before);

        // more points planned by the next batch move the bar back
        progress.plan(4, 2, second(3));
        assert!(sink.text().ends_with("\r[#####...............] 2/8 points, 2 transients, 0:03 job"), "{:?}", sink.text());
        progress.close(2, second(4));
        let last = "job: 2 of 8 points done, 2 transients, 0:04 elapsed";
        let cover = " ".repeat(bar("job", 2, 8, 2, second(3)).len() - last.len());
        assert!(sink.text().ends_with(&format!("\r{last}{cover}\n")), "{:?}", sink.text());
    }

    #[test]
    fn shorter_bar_covers_the_longer_one() {
        let sink = Shared::default();
        let progress = Progress::new("job", Box::new(sink.clone()), true);
        progress.plan(10, 0, Duration::ZERO);
        progress.point_done(100, second(3600));
        let long = bar("job", 1, 10, 100, second(3600)).len();
        progress.plan(0, 100, second(3600));
        let before = sink.text().len();
        progress.point_done(1, second(3601));
        let frame = sink.text()[before..].to_string();
        let short = bar("job", 2, 10, 1, second(3601));
        assert!(short.len() < long);
        assert_eq!(frame, format!("\r{short}{}", " ".repeat(long - short.len())));

        // the final line covers the bar as well
        let before = sink.text().len();
        progress.close(1, second(1));
        let last = sink.text()[before..].to_string();
        assert!(last.starts_with("\rjob: 2 of 10 points done") && last.ends_with("\n"), "{last:?}");
        assert!(last.len() >= short.len() + 2, "{last:?}");
    }

    // THREADS

    #[test]
    fn many_threads_report_whole_lines_in_order() {
        let sink = Shared::default();
        let progress = Progress::new("job", Box::new(sink.clone()), false);
        std::thread::scope(|scope| {
            for _ in 0..16 {
                scope.spawn(|| {
                    for _ in 0..25 {
                        progress.plan(5, 0, Duration::ZERO);
                        for _ in 0..5 {
                            progress.point_done(1, second(1));
                        }
                    }
                });
            }
        });
        progress.close(1, second(2));
        let text = sink.text();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 2000 / 50, "{text}");
        for (k, line) in lines.iter().enumerate() {
            let done = (k as u64 + 1) * 50;
            let prefix = format!("job: {done} of ");
            assert!(line.starts_with(&prefix) && line.ends_with(" points done, 1 transients, 0:01 elapsed"), "{line}");
            let planned: u64 = line[prefix.len()..].split(' ').next().unwrap().parse().unwrap();
            assert!(planned >= done && planned <= 2000, "{line}");
        }
        assert_eq!(lines.last().copied(), Some("job: 2000 of 2000 points done, 1 transients, 0:01 elapsed"));
    }

    #[test]
    fn many_threads_draw_whole_bars() {
        let sink = Shared::default();
        let progress = Progress::new("job", Box::new(sink.clone()), true);
        std::thread::scope(|scope| {
            for _ in 0..16 {
                scope.spawn(|| {
                    progress.plan(100, 0, Duration::ZERO);
                    for _ in 0..100 {
                        progress.point_done(3, second(1));
                    }
                    progress.pause();
                });
            }
        });
        let text = sink.text();
        let frames: Vec<&str> = text.split('\r').map(str::trim_end).filter(|f| !f.is_empty()).collect();
        assert_eq!(frames.len(), 16 + 1600, "one frame a plan and a point");
        for frame in &frames {
            assert!(frame.starts_with('[') && frame.ends_with(" job") && frame.contains(" points, "), "{frame:?}");
        }
        let done: Vec<u64> = frames.iter().filter(|f| f.contains(", 3 transients")).map(|f| f[23..].split('/').next().unwrap().parse().unwrap()).collect();
        assert_eq!(done, (1..=1600).collect::<Vec<u64>>());
    }
}
