// lockdet's clean zones by corner, in ns: wide stays low in a cycle whose lag (fb after ref) is within the lag
// zone, or whose lead is within the lead zone. Placeholders until lockdet's crossing deck measures the
// redesigned detector; that deck's figures replace these six numbers and nothing else.

localparam int CORNER_TT = 0;
localparam int CORNER_SS = 1;
localparam int CORNER_FF = 2;
localparam int CORNERS = 3;

function automatic real lag_zone_ns(input int corner);
  case (corner)
    CORNER_TT: return 0.9;
    CORNER_SS: return 0.9;
    CORNER_FF: return 0.7;
    default: return 0.0;
  endcase
endfunction

function automatic real lead_zone_ns(input int corner);
  case (corner)
    CORNER_TT: return 0.9;
    CORNER_SS: return 0.9;
    CORNER_FF: return 0.7;
    default: return 0.0;
  endcase
endfunction

function automatic string corner_name(input int corner);
  case (corner)
    CORNER_TT: return "tt";
    CORNER_SS: return "ss";
    CORNER_FF: return "ff";
    default: return "none";
  endcase
endfunction
