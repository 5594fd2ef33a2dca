//! rotary: the command line of rotary-slice. `rotary <group> <args>`.
fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if let Err(e) = rotary_slice::cli::main(&args) {
        eprintln!("error: {e:#}");
        std::process::exit(1);
    }
}
